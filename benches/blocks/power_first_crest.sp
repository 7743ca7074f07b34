power_first_crest: first crests from rest at code 15, |Gamma| 0.818 at 12 phases
*------------------------------------------------------------------
* options
*------------------------------------------------------------------
.option method=gear reltol=1e-4

*------------------------------------------------------------------
* parameters
*------------------------------------------------------------------
.param freq    = 915e6
.param trf     = 2n

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
* rst_n low, so the level shifters hold code 15, and rf_in idle low until trf
Vdd    vdd    0       {vdd}
Vaux   vaux   0       {vaux}
Vrf    rf_src 0       pulse(0 {vdd} {trf} 100p 100p {0.5/freq-100p} {1/freq})
Rrf    rf_src rf_in   50
Vrst   rst    0       0
Vcode  code   0       0

*------------------------------------------------------------------
* board
*------------------------------------------------------------------
Vfeed  vdd    feed0   0
Rfeed  feed0  feed1   1.4703
Lfeed  feed1  sw      6.4n
Rfilt  sw     filt1   9.8851
Lfilt  filt1  filt2   43n
Cfilt  filt2  ant     0.70p

* detector divider on sw
Cdet1  sw     det     50f
Cdet2  det    0       200f
Rdet   det    0       100k

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
* One network per phase, written by make first-crest. Each hangs on ant through a
* selector that the control block sets to 1 mohm for its own run and 1 Gohm otherwise.
.include $ROOT/build/first_crest/loads.spice
Rsel0    ant  a0    1e9
Rsel30   ant  a30   1e9
Rsel60   ant  a60   1e9
Rsel90   ant  a90   1e9
Rsel120  ant  a120  1e9
Rsel150  ant  a150  1e9
Rsel180  ant  a180  1e9
Rsel210  ant  a210  1e9
Rsel240  ant  a240  1e9
Rsel270  ant  a270  1e9
Rsel300  ant  a300  1e9
Rsel330  ant  a330  1e9
Xload0   a0   load_0
Xload30  a30  load_30
Xload60  a60  load_60
Xload90  a90  load_90
Xload120 a120 load_120
Xload150 a150 load_150
Xload180 a180 load_180
Xload210 a210 load_210
Xload240 a240 load_240
Xload270 a270 load_270
Xload300 a300 load_300
Xload330 a330 load_330

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
Xpower vdd vaux 0 rf_in sw rst code code code code clesta_power

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
save v(sw) v(xpower.xstage.mid) v(xpower.vcasc) v(xpower.g3) v(xpower.g0) v(xpower.xshift3.vlim)

let worst = 0
let worst_phase = 0
let worst_mid = 0
foreach phase 0 30 60 90 120 150 180 210 240 270 300 330
  alter rsel$phase = 1e-3
  tran 2p 42n 0 5p

* first crest, the whole run and its cycle
  meas tran first max v(sw) from=2n to=3.4n
  meas tran peak max v(sw)
  let near = peak - 2e-3
  meas tran tpeak when v(sw)=$&near rise=1
  meas tran midpk max v(xpower.xstage.mid)
  let vgd = v(sw) - v(xpower.vcasc)
  meas tran vgdpk max vgd
  meas tran gate3 find v(xpower.g3) at=1n
  meas tran gate0 find v(xpower.g0) at=1n
  let cycle = floor((tpeak - 2e-9)*915e6) + 1
  echo "peak_v_$phase = $&peak"
  echo "first_crest_v_$phase = $&first"
  echo "peak_cycle_$phase = $&cycle"
  echo "mid_peak_v_$phase = $&midpk"
  echo "cascode_vgd_v_$phase = $&vgdpk"
  if peak > worst
    let worst = peak
    let worst_phase = $phase
  end
  if midpk > worst_mid
    let worst_mid = midpk
  end
  alter rsel$phase = 1e9
end

meas tran vlim find v(xpower.xshift3.vlim) at=1n
echo "bank_gate3_v = $&gate3"
echo "bank_gate0_v = $&gate0"
echo "vlim_v = $&vlim"
echo "worst_peak_v = $&worst"
echo "worst_phase_deg = $&worst_phase"
echo "worst_mid_peak_v = $&worst_mid"
.endc
.end
