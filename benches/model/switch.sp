model switch: on-resistance of the cascoded switch at the driver's high level
*------------------------------------------------------------------
* switch.sp  switch stack resistance against drain current
*------------------------------------------------------------------

*------------------------------------------------------------------
* options
*------------------------------------------------------------------
.option reltol=1e-4

*------------------------------------------------------------------
* parameters
*------------------------------------------------------------------
.include $SIGNOFF_HEADER

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
Vdd    vdd    0     {vdd}
Vaux   vaux   0     {vaux}
Vrf    rf_in  0     {vdd}                           $ driver input high, switch on
Isw    0      sw    0

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
Vbank  bank   0     0                               $ every bank bit off

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
.include $SIGNOFF_NETLIST
Xdriver rf_in gate vdd 0 pa_driver
Xbias   vaux  vcasc 0 casc_bias
Xstage  sw gate vcasc bank bank bank bank 0 pa_stage

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
dc isw 0 150m 5m
meas dc m_gate find v(gate) at=50m
meas dc m_vcasc find v(vcasc) at=50m
echo "gate_v = $&m_gate"
echo "vcasc_v = $&m_vcasc"

* resistance at each current, 10 to 150 mA
let k = 2
dowhile k <= 30
  let current = k * 5m
  let m_drain = -1
  meas dc m_drain find v(sw) at=$&current
  let resistance = m_drain / current
  let milliamps = k * 5
  echo "r_{$&milliamps}ma_ohm = $&resistance"
  let k = k + 1
end
.endc
.end
