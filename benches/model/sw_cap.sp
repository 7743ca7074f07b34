model sw_cap: incremental switch-node capacitance at every bank code, rising and falling
*------------------------------------------------------------------
* sw_cap.sp  sw capacitance against voltage, switch off
*------------------------------------------------------------------

*------------------------------------------------------------------
* options
*------------------------------------------------------------------
.option method=gear reltol=1e-4 noinit

*------------------------------------------------------------------
* parameters
*------------------------------------------------------------------
.include $SIGNOFF_HEADER
* sw runs through one sine period, trough to crest and back, with the slew
* of a 5.6 V class-E crest at its middle. The edge starts slowly at the
* trough as in the stage, and the rate matters below 2.5 V, where the cascode
* still charges mid. mid keeps its charge on the way down until sw is below
* about 1 V, so the falling edge sees 2.2 pF at 1.5 V against 5.4 pF rising
* (ff_hot, code 0). The capacitance is the current into sw over the slope of
* sw at each grid voltage.
.param slew   = 18.7e9
.param start  = -0.3
.param top    = 5.75
.param period = {3.14159265 * (top - start) / slew}
.csparam slew      = {slew}
.csparam period    = {period}
.csparam vdd_cs    = {vdd}
.csparam grid_step = $GRID_STEP
.csparam grid_last = $GRID_LAST

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
Vdd    vdd      0    {vdd}
Vaux   vaux     0    {vaux}
Vref   vref_src 0    {1.0 + 0}
Rref   vref_src vref 100
Vrf    rf_in    0    0                              $ driver input low, switch off
Vrst   rst      0    {vdd}
Vc3    code3    0    0
Vc2    code2    0    0
Vc1    code1    0    0
Vc0    code0    0    0
Vreset reset    0    0                              $ detector acquiring
Vsw    sw       0    sin({(top + start) / 2} {(top - start) / 2} {1 / period} 0 0 -90)

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
* none: the feed coil and the filter belong to the model's network

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
* clesta_power carries the pad and route estimate on sw; the detector adds
* its divider and lift capacitors
.include $SIGNOFF_NETLIST
Xpower    vdd vaux 0 rf_in sw rst code3 code2 code1 code0 clesta_power
Xdetector sw vdet reset vref vaux vdd 0 peak_detector

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
save v(sw) i(vsw) v(xpower.gate) v(xpower.g3) v(xpower.g2) v(xpower.g1) v(xpower.g0)
echo "slew_v_per_s = $&slew"
let code = 0
dowhile code < 16
  let b3 = floor(code / 8)
  let b2 = floor(code / 4) - 2 * b3
  let b1 = floor(code / 2) - 4 * b3 - 2 * b2
  let b0 = code - 8 * b3 - 4 * b2 - 2 * b1
  alter vc3 dc = b3 * vdd_cs
  alter vc2 dc = b2 * vdd_cs
  alter vc1 dc = b1 * vdd_cs
  alter vc0 dc = b0 * vdd_cs
  tran 5p $&period 0 5p
  set c = "$&code"

* bank gates as the shifters hold them
  meas tran m_g3 find v(xpower.g3) at=0
  meas tran m_g2 find v(xpower.g2) at=0
  meas tran m_g1 find v(xpower.g1) at=0
  meas tran m_g0 find v(xpower.g0) at=0
  meas tran m_gate max v(xpower.gate)
  echo "gate_v_{$c} = $&m_gate"
  echo "bank_g3_v_{$c} = $&m_g3"
  echo "bank_g2_v_{$c} = $&m_g2"
  echo "bank_g1_v_{$c} = $&m_g1"
  echo "bank_g0_v_{$c} = $&m_g0"

* capacitance on the grid, rising then falling
  let into_sw = -i(vsw)
  let rate = deriv(v(sw))
  let k = 0
  dowhile k <= grid_last
    let volts = k * grid_step
    set n = "$&k"
    let m_rise = -1
    meas tran m_rise find into_sw when v(sw)=$&volts rise=1
    meas tran m_rate_rise find rate when v(sw)=$&volts rise=1
    if m_rise > 0
      let cap = m_rise / m_rate_rise
      echo "c_{$c}_{$n}_f = $&cap"
    else
      echo "c_{$c}_{$n}_f = nan"
    end
    let m_fall = 1
    meas tran m_fall find into_sw when v(sw)=$&volts fall=1
    meas tran m_rate_fall find rate when v(sw)=$&volts fall=1
    if m_fall < 0
      let cap = m_fall / m_rate_fall
      echo "c_fall_{$c}_{$n}_f = $&cap"
    else
      echo "c_fall_{$c}_{$n}_f = nan"
    end
    let k = k + 1
  end
  destroy all
  let code = code + 1
end
.endc
.end
