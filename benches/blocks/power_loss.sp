power_loss: drain efficiency and loss budget of the power block into 50 ohm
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
.param bit3    = {floor(code/8)}
.param bit2    = {floor(code/4)-2*floor(code/8)}
.param bit1    = {floor(code/2)-2*floor(code/4)}
.param bit0    = {code-2*floor(code/2)}

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
Vdd    vdd    0       {vdd}
Vaux   vaux   0       {vaux}
Vrf    rf_src 0       pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Rrf    rf_src rf_in   50
Vrst   rst    0       {vdd}
Vc3    code3  0       {vdd*bit3}
Vc2    code2  0       {vdd*bit2}
Vc1    code1  0       {vdd*bit1}
Vc0    code0  0       {vdd*bit0}

*------------------------------------------------------------------
* board
*------------------------------------------------------------------
Vfeed  vdd    feed0   0
Rfeed  feed0  feed1   1.4703
Lfeed  feed1  sw      6.4n
Rfilt  sw     filt1   9.8851
Lfilt  filt1  filt2   43n
Cfilt  filt2  ant     0.70p
Vant   ant    ant0    0
Rload  ant0   0       50

* detector divider on sw
Cdet1  sw     det     50f
Cdet2  det    0       200f
Rdet   det    0       100k

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
Xpower vdd vaux 0 rf_in sw rst code3 code2 code1 code0 clesta_power

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
save v(sw) v(ant) v(xpower.vcasc) i(vant) i(vfeed) v(vdd) v(xpower.xstage.mid) v(xpower.gate)
+ @n.xpower.xstage.xmlv.nsg13_lv_nmos[ids] @n.xpower.xstage.xmhv.nsg13_hv_nmos[ids]
+ @n.xpower.xstage.xms0.nsg13_hv_nmos[ids] @n.xpower.xstage.xms1.nsg13_hv_nmos[ids]
+ @n.xpower.xstage.xms2.nsg13_hv_nmos[ids] @n.xpower.xstage.xms3.nsg13_hv_nmos[ids]
+ v(xpower.xstage.n0) v(xpower.xstage.n1) v(xpower.xstage.n2) v(xpower.xstage.n3)

* Device currents saved with @ read as constants after alterparam and reset, so code 0
* runs first, from the netlist as written.
tran 2p 87.43n 0 10p

* settled window of ten periods
let t0 = 76.50e-9
let t1 = 87.43e-9
let pl_t = v(ant)*i(vant)
let pd_t = v(vdd)*i(vfeed)
meas tran pl   avg pl_t from=$&t0 to=$&t1
meas tran pd   avg pd_t from=$&t0 to=$&t1
meas tran vpk  max v(sw) from=$&t0 to=$&t1
meas tran vmid max v(xpower.xstage.mid) from=$&t0 to=$&t1
let pout = 10*log10(pl/1e-3)
let eff = 100*pl/pd
set pout_0 = "$&pout"
set eff_0 = "$&eff"
set pk_0 = "$&vpk"
set mid_0 = "$&vmid"

* loss budget at code 0
let i_lv = @n.xpower.xstage.xmlv.nsg13_lv_nmos[ids]
let i_hv = @n.xpower.xstage.xmhv.nsg13_hv_nmos[ids]
let p_lv_t = i_lv*v(xpower.xstage.mid)
let p_hv_t = i_hv*(v(sw)-v(xpower.xstage.mid))
let p_bank_t = @n.xpower.xstage.xms0.nsg13_hv_nmos[ids]*v(xpower.xstage.n0)
+ + @n.xpower.xstage.xms1.nsg13_hv_nmos[ids]*v(xpower.xstage.n1)
+ + @n.xpower.xstage.xms2.nsg13_hv_nmos[ids]*v(xpower.xstage.n2)
+ + @n.xpower.xstage.xms3.nsg13_hv_nmos[ids]*v(xpower.xstage.n3)
let i_mid = i_hv - i_lv
let p_mid_t = v(xpower.xstage.mid)*i_mid
let p_mid_in = p_mid_t*(p_mid_t gt 0)
let ifeed2 = i(vfeed)*i(vfeed)
let ifilt2 = i(vant)*i(vant)
meas tran p_lv   avg p_lv_t   from=$&t0 to=$&t1
meas tran p_hv   avg p_hv_t   from=$&t0 to=$&t1
meas tran p_bank avg p_bank_t from=$&t0 to=$&t1
meas tran p_midc avg p_mid_in from=$&t0 to=$&t1
meas tran i2fd   avg ifeed2   from=$&t0 to=$&t1
meas tran i2ft   avg ifilt2   from=$&t0 to=$&t1
meas tran p_load avg pl_t     from=$&t0 to=$&t1
meas tran p_dc   avg pd_t     from=$&t0 to=$&t1
let p_feed = i2fd*1.4703
let p_filt = i2ft*9.8851

* The energy stored at mid is lost twice, once through the cascode as it charges and
* once in the switch as it discharges, so the middle-node item is twice the stored power.
let mw_mid = 2*p_midc*1e3
let mw_cond = (p_lv + p_hv)*1e3 - mw_mid
let mw_lv = p_lv*1e3
let mw_hv = p_hv*1e3
let mw_bank = p_bank*1e3
let mw_feed = p_feed*1e3
let mw_filt = p_filt*1e3
let mw_load = p_load*1e3
let mw_dc = p_dc*1e3
* other is found by difference
let mw_rest = mw_dc - mw_load - mw_feed - mw_filt - mw_lv - mw_hv - mw_bank

* sw at the switch turn-on
meas tran vddv find v(vdd) at=1n
let vhalf = vddv/2
meas tran t_on when v(xpower.gate)=$&vhalf rise=70
meas tran v_on find v(sw) at=$&t_on
meas tran vmid_on find v(xpower.xstage.mid) at=$&t_on

* switch gate edges, 10 to 90 %
let v10 = 0.1*vddv
let v90 = 0.9*vddv
meas tran t_rise trig v(xpower.gate) val=$&v10 rise=70 targ v(xpower.gate) val=$&v90 rise=70
meas tran t_fall trig v(xpower.gate) val=$&v90 fall=70 targ v(xpower.gate) val=$&v10 fall=70
let rise_ps = t_rise*1e12
let fall_ps = t_fall*1e12

echo "loss_dc_mw = $&mw_dc"
echo "loss_load_mw = $&mw_load"
echo "loss_feed_coil_mw = $&mw_feed"
echo "loss_filter_coil_mw = $&mw_filt"
echo "loss_switch_lv_mw = $&mw_lv"
echo "loss_cascode_mw = $&mw_hv"
echo "loss_mid_charge_mw = $&mw_mid"
echo "loss_conduction_mw = $&mw_cond"
echo "loss_bank_mw = $&mw_bank"
echo "loss_other_mw = $&mw_rest"
echo "sw_at_turn_on_v = $&v_on"
echo "mid_at_turn_on_v = $&vmid_on"
echo "gate_rise_ps = $&rise_ps"
echo "gate_fall_ps = $&fall_ps"

* code 15
alterparam code=15
reset
tran 2p 87.43n 0 10p

* settled window of ten periods
let t0 = 76.50e-9
let t1 = 87.43e-9
let pl_t = v(ant)*i(vant)
let pd_t = v(vdd)*i(vfeed)
meas tran pl   avg pl_t from=$&t0 to=$&t1
meas tran pd   avg pd_t from=$&t0 to=$&t1
meas tran vpk  max v(sw) from=$&t0 to=$&t1
meas tran vmid max v(xpower.xstage.mid) from=$&t0 to=$&t1
let pout = 10*log10(pl/1e-3)
let eff = 100*pl/pd
set pout_15 = "$&pout"
set eff_15 = "$&eff"
set pk_15 = "$&vpk"
set mid_15 = "$&vmid"

echo "pout_dbm = $pout_0"
echo "drain_eff_pct = $eff_0"
echo "peak_v = $pk_0"
echo "mid_peak_v = $mid_0"
echo "pout_dbm_c15 = $pout_15"
echo "drain_eff_pct_c15 = $eff_15"
echo "peak_v_c15 = $pk_15"
echo "mid_peak_v_c15 = $mid_15"
.endc
.end
