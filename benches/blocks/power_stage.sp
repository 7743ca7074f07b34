power_stage: class-E stage into 50 ohm at codes 0 and 15
*------------------------------------------------------------------
* options
*------------------------------------------------------------------
.option method=gear reltol=1e-4

*------------------------------------------------------------------
* parameters
*------------------------------------------------------------------
.param freq    = 915e6
.param period  = {1/freq}
.param code    = 0
.param von     = {vaux-0.6}
.param bit3    = {floor(code/8)}
.param bit2    = {floor(code/4)-2*floor(code/8)}
.param bit1    = {floor(code/2)-2*floor(code/4)}
.param bit0    = {code-2*floor(code/2)}

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
Vdd    vdd   0    {vdd}
Vaux   vaux  0    {vaux}
Vrf    rf    0    pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
Rrf    rf    gate 1
Vg3    g3s   0    {von*bit3}
Vg2    g2s   0    {von*bit2}
Vg1    g1s   0    {von*bit1}
Vg0    g0s   0    {von*bit0}
Rg3    g3s   g3   300
Rg2    g2s   g2   300
Rg1    g1s   g1   300
Rg0    g0s   g0   300

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
* feed coil, Q 25
Lfeed  vdd   fr   6.4n
Rfeed  fr    sw   1.47

* output filter, Q 25
C0     sw    f1   0.70p
L0     f1    f2   43n
R0     f2    out  9.9
Rload  out   0    50

* detector divider and pad wiring
Cdet1  sw    det  50f
Cdet2  det   0    200f
Rdet   det   0    1meg
Cwire  sw    0    150f

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
Xbias  vaux  vcasc 0 casc_bias
Xsw    sw    gate vcasc g3 g2 g1 g0 0 pa_stage

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1

* one settled run per code: 0 and 15 for the figures, 1, 7 and 8 for the steps
foreach code 0 15 1 7 8
  alterparam code=$code
  reset
  tran 2p 65.58n 0 10p
  let pload = v(out)*v(out)/50
  let pfeed = -v(vdd)*i(vdd)
  meas tran pl   integ pload     from=54.645n to=65.574n
  meas tran pd   integ pfeed     from=54.645n to=65.574n
  meas tran vpk  max v(sw)       from=54.645n to=65.574n
  meas tran vmid max v(xsw.mid)  from=54.645n to=65.574n
  let pout = 10*log10(pl/10.929e-9/1e-3)
  let eff = 100*pl/pd
  set pout_$code = "$&pout"
  set eff_$code = "$&eff"
  set pk_$code = "$&vpk"
  set mid_$code = "$&vmid"

* gate charge per cycle from the driver, as a capacitance at vdd
  let igate = -i(vrf)
  let igpos = igate*(igate gt 0)
  meas tran qg  integ igpos      from=54.645n to=65.574n
  meas tran vgh max v(gate)      from=54.645n to=65.574n
  let cgate = qg/10/vgh*1e12
  set cg_$code = "$&cgate"
end

let step01 = abs($pk_0 - $pk_1)
let step78 = abs($pk_7 - $pk_8)
echo "pout_dbm = $pout_0"
echo "drain_eff_pct = $eff_0"
echo "peak_v = $pk_0"
echo "mid_peak_v = $mid_0"
echo "pout_dbm_c15 = $pout_15"
echo "drain_eff_pct_c15 = $eff_15"
echo "peak_v_c15 = $pk_15"
echo "mid_peak_v_c15 = $mid_15"
echo "peak_v_c1 = $pk_1"
echo "peak_v_c7 = $pk_7"
echo "peak_v_c8 = $pk_8"
echo "bank_step_0_1_v = $&step01"
echo "bank_step_7_8_v = $&step78"
echo "gate_c_pf = $cg_0"
.endc
.end
