nominal: whole core from power-on into the 50 ohm nominal load
*------------------------------------------------------------------
* options
*------------------------------------------------------------------
* Trapezoidal integration at reltol 2e-3 and a 22 ps maximum step. Against
* a 5 ps run at reltol 1e-4 (make converge at tt and ff_cold, datasheet,
* section 6) every figure with a limit moves by less than a tenth of its
* margin, and a run costs 0.83 of one at reltol 1e-3 and 20 ps. At 25 ps
* the sg13_lv drain read 11 mV high at tt, over a tenth of its margin.
* Gear at the same step damped the class-E crest and read it up to 58 mV
* low in a stage run. ngspice tightens trtol to 1 for the logic bridges,
* which cost a third more time points for 3 mV of crest, so xtrtol keeps
* the usual 7.
.option method=trap reltol=2e-3 xtrtol=7 vntol=1e-4 abstol=1e-10 chgtol=1e-13

*------------------------------------------------------------------
* sources, board, DUT
*------------------------------------------------------------------
.include $ROOT/benches/core_board.inc

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
.include $ROOT/loads/nominal.spice

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
save v(sw) v(ant) i(vant) v(vdd) i(vfeed) v(xcore.xpower.xstage.mid) v(xcore.xpower.vcasc)
+ v(code3) v(code2) v(code1) v(code0) v(xcore.xpower.g3) v(xcore.xpower.g2) v(xcore.xpower.g1) v(xcore.xpower.g0)
+ v(xcore.xpower.xstage.n3) v(xcore.xpower.xstage.n2) v(xcore.xpower.xstage.n1) v(xcore.xpower.xstage.n0)
.include $ROOT/build/hv/hv_save.ctl
save v(xcore.xmonitor.vdet) v(xcore.xmonitor.vth_lo)
* The code settles by 2.05 us. The run goes on to 2.4 us for a power
* window of two control cycles at the settled code, and the sg13_hv stress
* of those two cycles is compared (hv_gate_rise_mv).
tran 22p 2.4u 0 22p uic

* settled power over 183 RF periods
let p_load = v(ant) * i(vant)
let p_feed = v(vdd) * i(vfeed)
meas tran pout_w avg p_load from=2.2u to=2.4u
meas tran pdc_w avg p_feed from=2.2u to=2.4u
let pout_dbm = 10 * log10(pout_w / 1e-3)
let drain_eff_pct = 100 * pout_w / pdc_w

* peaks and stress; tools/crest.py interpolates the crests written here
wrdata crest.txt v(sw) v(xcore.xpower.xstage.mid)
meas tran peak_sampled_v max v(sw)
meas tran lv_drain_sampled_v max v(xcore.xpower.xstage.mid)
meas tran vcasc_at_rf_v find v(xcore.xpower.vcasc) at=500n
let cascode_vgd = v(sw) - v(xcore.xpower.vcasc)
meas tran cascode_vgd_v max cascode_vgd
let vgd3 = v(xcore.xpower.xstage.n3) - v(xcore.xpower.g3)
let vgd2 = v(xcore.xpower.xstage.n2) - v(xcore.xpower.g2)
let vgd1 = v(xcore.xpower.xstage.n1) - v(xcore.xpower.g1)
let vgd0 = v(xcore.xpower.xstage.n0) - v(xcore.xpower.g0)
meas tran bank_vgd3_v max vgd3
meas tran bank_vgd2_v max vgd2
meas tran bank_vgd1_v max vgd1
meas tran bank_vgd0_v max vgd0
meas tran bank_vgs_v max v(xcore.xpower.g3)

* final code
meas tran c3 find v(code3) at=2.39u
meas tran c2 find v(code2) at=2.39u
meas tran c1 find v(code1) at=2.39u
meas tran c0 find v(code0) at=2.39u
let final_code = 8*(c3 gt 0.6) + 4*(c2 gt 0.6) + 2*(c1 gt 0.6) + (c0 gt 0.6)

* worst peak around a code update
let step_peak = 0
let cycle = 6
dowhile cycle < 24
  let t_from = cycle*100e-9 + 45e-9
  let t_to = cycle*100e-9 + 75e-9
  meas tran step_max max v(sw) from=$&t_from to=$&t_to
  if step_max > step_peak
    let step_peak = step_max
  end
  let cycle = cycle + 1
end

echo "pout_dbm = $&pout_dbm"
echo "drain_eff_pct = $&drain_eff_pct"
echo "peak_sampled_v = $&peak_sampled_v"
echo "lv_drain_sampled_v = $&lv_drain_sampled_v"
echo "final_code = $&final_code"
echo "step_peak_v = $&step_peak"
echo "vcasc_at_rf_v = $&vcasc_at_rf_v"
echo "cascode_vgd_v = $&cascode_vgd_v"
echo "bank_vgd3_v = $&bank_vgd3_v"
echo "bank_vgd2_v = $&bank_vgd2_v"
echo "bank_vgd1_v = $&bank_vgd1_v"
echo "bank_vgd0_v = $&bank_vgd0_v"
echo "bank_vgs_v = $&bank_vgs_v"

* reading error of every control cycle
let read_cycles = 24
.include $ROOT/benches/core_reading.ctl

* sg13_hv stress, and its rise over the last two control cycles
let hv_last_to = 2.4e-6
let hv_last_from = 2.3e-6
let hv_prev_from = 2.2e-6
.include $ROOT/build/hv/hv_stress.ctl
.endc
.end
