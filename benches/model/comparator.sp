model comparator: input offset of both comparators by bisection
*------------------------------------------------------------------
* comparator.sp  comparator offset at the ladder taps
*------------------------------------------------------------------

*------------------------------------------------------------------
* options
*------------------------------------------------------------------
.option method=gear reltol=1e-4 noinit

*------------------------------------------------------------------
* parameters
*------------------------------------------------------------------
.include $SIGNOFF_HEADER
.param clk_at = 1n
.csparam clk_at = {clk_at}
.csparam span   = $BISECTION

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
Vdd     vdd      0    {vdd}
Vaux    vaux     0    {vaux}
Vvref   vref_src 0    {1.0 + 0}
Rvref   vref_src vref 100
Vclk    clk_src  0    pulse(0 {vdd} {clk_at} 1n 1n 49n 100n)
Rclk    clk_src  clk  50

* each comparator's inp sits at its own tap plus a trial difference
Ehi     hi_tap   0    vth_hi 0 1
Vdhi    hi_src   hi_tap  0
Elo     lo_tap   0    vth_lo 0 1
Vdlo    lo_src   lo_tap  0

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
* inp through the detector's output filter, as vdet drives it
Rfhi    hi_src   inp_hi  20k
Cfhi    inp_hi   0    0.2p
Rflo    lo_src   inp_lo  20k
Cflo    inp_lo   0    0.2p
Chi     above_hi 0    5f                            $ kit buffer input
Clo     above_lo 0    5f
Cw_hi   vth_hi   0    8f                            $ wire loads as in clesta_monitor
Cw_lo   vth_lo   0    8f
Cw_str  strobe   0    10f

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
.include $SIGNOFF_NETLIST
Xphase  clk strobe det_reset vref vdd 0 phase_gen
Xref    vref vth_hi vth_lo det_reset vaux vdd 0 threshold_ref
Xcmp_hi inp_hi vth_hi strobe above_hi vdd 0 comparator
Xcmp_lo inp_lo vth_lo strobe above_lo vdd 0 comparator

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
save v(vth_hi) v(vth_lo) v(xcmp_hi.outp) v(xcmp_hi.outn) v(xcmp_lo.outp) v(xcmp_lo.outn)
let read_at = clk_at + 2.5n
let stop = clk_at + 3n
let low_hi = -span
let high_hi = span
let low_lo = -span
let high_lo = span
let step = 0

* taps at the decision bias
op
let m_vth_hi = v(vth_hi)
let m_vth_lo = v(vth_lo)
echo "vth_hi_v = $&m_vth_hi"
echo "vth_lo_v = $&m_vth_lo"
destroy all

* offset by bisection, both comparators at once
* Each trial starts from the operating point with the latch in reset. A positive
* split means outp fell, so inp was read above inn.
dowhile step < 11
  let trial_hi = (low_hi + high_hi) / 2
  let trial_lo = (low_lo + high_lo) / 2
  alter vdhi dc = trial_hi
  alter vdlo dc = trial_lo
  tran 20p $&stop 0 50p
  let split_hi = v(xcmp_hi.outn) - v(xcmp_hi.outp)
  let split_lo = v(xcmp_lo.outn) - v(xcmp_lo.outp)
  let m_split_hi = 0
  let m_split_lo = 0
  meas tran m_split_hi find split_hi at=$&read_at
  meas tran m_split_lo find split_lo at=$&read_at
  set split_hi = "$&m_split_hi"
  set split_lo = "$&m_split_lo"
  destroy all
  if $split_hi > 0
    let high_hi = trial_hi
  else
    let low_hi = trial_hi
  end
  if $split_lo > 0
    let high_lo = trial_lo
  else
    let low_lo = trial_lo
  end
  echo "step $&step: hi $&trial_hi V split $split_hi, lo $&trial_lo V split $split_lo"
  let step = step + 1
end
let offset_hi = (low_hi + high_hi) / 2
let offset_lo = (low_lo + high_lo) / 2
echo "offset_hi_v = $&offset_hi"
echo "offset_lo_v = $&offset_lo"
.endc
.end
