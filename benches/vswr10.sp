vswr10: whole core from power-on at VSWR 10:1, model's worst phase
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
.include $ROOT/loads/vswr10.spice

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
save v(sw) v(ant) i(vant) v(vdd) i(vfeed) v(xcore.xpower.xstage.mid) v(xcore.xpower.vcasc) v(code3) v(code2) v(code1) v(code0)
+ v(alarm) v(xcore.xpower.g3) v(xcore.xpower.g2) v(xcore.xpower.g1) v(xcore.xpower.g0)
+ v(xcore.xpower.xstage.n3) v(xcore.xpower.xstage.n2) v(xcore.xpower.xstage.n1) v(xcore.xpower.xstage.n0)
.include $ROOT/build/hv/hv_save.ctl
save v(xcore.xmonitor.vdet) v(xcore.xmonitor.vth_lo)

* run length
* rst_n rises at 600 ns and the search moves at most one step a cycle, so
* the walk from code 15 to 0 ends by 2.05 us. The run stops four cycles
* later, and a settle time is printed only if the code held over those
* four cycles, while the monitor saw the same settled switch node each
* cycle. hv_gate_rise_mv shows whether anything still drifts.
let cycles = 25
let hold_cycles = 4
let t_stop = cycles * 100e-9
tran 22p $&t_stop 0 22p uic

* settled power over the last 183 RF periods
let t_power = t_stop - 200e-9
let p_load = v(ant) * i(vant)
let p_feed = v(vdd) * i(vfeed)
meas tran pout_w avg p_load from=$&t_power to=$&t_stop
meas tran pdc_w avg p_feed from=$&t_power to=$&t_stop
let pout_dbm = 10 * log10(pout_w / 1e-3)
let drain_eff_pct = 100 * pout_w / pdc_w

* peaks; tools/crest.py interpolates the crests written here
wrdata crest.txt v(sw) v(xcore.xpower.xstage.mid)
meas tran peak_sampled_v max v(sw)
meas tran lv_drain_sampled_v max v(xcore.xpower.xstage.mid)
meas tran vcasc_at_rf_v find v(xcore.xpower.vcasc) at=500n
meas tran vcasc_end_v find v(xcore.xpower.vcasc) at=$&t_stop
let cascode_vgd = v(sw) - v(xcore.xpower.vcasc)
let cascode_vgs = v(xcore.xpower.vcasc) - v(xcore.xpower.xstage.mid)
meas tran cascode_vgd_v max cascode_vgd
meas tran cascode_vgs_v max cascode_vgs

* bank switch stress
let vgd3 = v(xcore.xpower.xstage.n3) - v(xcore.xpower.g3)
let vgd2 = v(xcore.xpower.xstage.n2) - v(xcore.xpower.g2)
let vgd1 = v(xcore.xpower.xstage.n1) - v(xcore.xpower.g1)
let vgd0 = v(xcore.xpower.xstage.n0) - v(xcore.xpower.g0)
meas tran bank_vgd3_v max vgd3
meas tran bank_vgd2_v max vgd2
meas tran bank_vgd1_v max vgd1
meas tran bank_vgd0_v max vgd0
meas tran bank_vgs3_v max v(xcore.xpower.g3)
meas tran bank_vgs2_v max v(xcore.xpower.g2)
meas tran bank_vgs1_v max v(xcore.xpower.g1)
meas tran bank_vgs0_v max v(xcore.xpower.g0)

* last code change
let last3 = 0
let last2 = 0
let last1 = 0
let last0 = 0
meas tran last3 when v(code3)=0.6 cross=last
meas tran last2 when v(code2)=0.6 cross=last
meas tran last1 when v(code1)=0.6 cross=last
meas tran last0 when v(code0)=0.6 cross=last
let settle = 0.6e-6
if last3 > settle
  let settle = last3
end
if last2 > settle
  let settle = last2
end
if last1 > settle
  let settle = last1
end
if last0 > settle
  let settle = last0
end
let settle_us = settle * 1e6
let t_hold = t_stop - hold_cycles * 100e-9

* final code and alarm
let t_final = t_stop - 10e-9
meas tran c3 find v(code3) at=$&t_final
meas tran c2 find v(code2) at=$&t_final
meas tran c1 find v(code1) at=$&t_final
meas tran c0 find v(code0) at=$&t_final
meas tran alarm_end find v(alarm) at=$&t_final
let final_code = 8*(c3 gt 0.6) + 4*(c2 gt 0.6) + 2*(c1 gt 0.6) + (c0 gt 0.6)
let alarm_final = alarm_end gt 0.6

* settled peak over the last control cycle
let t_last = t_stop - 100e-9
meas tran settled_peak_v max v(sw) from=$&t_last to=$&t_stop

* the model's settled code and peak at this load, written into the load file
if load_model_code < 0
  echo "the load file holds no model prediction for this corner"
  quit 1
end
let model_code_error = abs(final_code - load_model_code)
let model_peak_error_pct = 100 * abs(load_model_peak_v - settled_peak_v) / settled_peak_v

* worst peak around a code update, and a trace of every cycle
let step_peak = 0
let cycle_peak = vector(cycles)
let cycle_code = vector(cycles)
let cycle = 0
dowhile cycle < cycles
  let t_from = cycle*100e-9 + 45e-9
  let t_to = cycle*100e-9 + 75e-9
  if cycle > 5
    meas tran step_max max v(sw) from=$&t_from to=$&t_to
    if step_max > step_peak
      let step_peak = step_max
    end
  end
  let t_from = cycle*100e-9
  let t_to = cycle*100e-9 + 99e-9
  let t_code = cycle*100e-9 + 90e-9
  meas tran cycle_max max v(sw) from=$&t_from to=$&t_to
  meas tran b3 find v(code3) at=$&t_code
  meas tran b2 find v(code2) at=$&t_code
  meas tran b1 find v(code1) at=$&t_code
  meas tran b0 find v(code0) at=$&t_code
  let cycle_peak[cycle] = cycle_max
  let cycle_code[cycle] = 8*(b3 gt 0.6) + 4*(b2 gt 0.6) + 2*(b1 gt 0.6) + (b0 gt 0.6)
  let cycle = cycle + 1
end

* The cycle table gets a plot of its own, with each cycle's start as its
* scale. wrdata writes a vector against its plot's scale, so in the
* transient plot every row past the last cycle would hold memory beyond
* the vector's end.
set run_plot = $curplot
setplot new
let cycle_start_s = 100e-9 * vector({$run_plot}.cycles)
let cycle_peak = {$run_plot}.cycle_peak
let cycle_code = {$run_plot}.cycle_code
setscale cycle_start_s
wrdata cycles.txt cycle_peak cycle_code
setplot $run_plot

echo "peak_sampled_v = $&peak_sampled_v"
if settle < t_hold
  echo "settle_us = $&settle_us"
else
  echo "the code changed at $&settle_us us, within the last $&hold_cycles cycles, so no settle time is printed"
end
echo "lv_drain_sampled_v = $&lv_drain_sampled_v"
echo "settled_peak_v = $&settled_peak_v"
echo "final_code = $&final_code"
echo "model_code = $&load_model_code"
echo "model_code_error = $&model_code_error"
echo "model_settled_peak_v = $&load_model_peak_v"
echo "model_peak_error_pct = $&model_peak_error_pct"
echo "alarm = $&alarm_final"
echo "pout_dbm = $&pout_dbm"
echo "drain_eff_pct = $&drain_eff_pct"
echo "step_peak_v = $&step_peak"
echo "vcasc_at_rf_v = $&vcasc_at_rf_v"
echo "vcasc_end_v = $&vcasc_end_v"
echo "cascode_vgd_v = $&cascode_vgd_v"
echo "cascode_vgs_v = $&cascode_vgs_v"
echo "bank_vgd3_v = $&bank_vgd3_v"
echo "bank_vgd2_v = $&bank_vgd2_v"
echo "bank_vgd1_v = $&bank_vgd1_v"
echo "bank_vgd0_v = $&bank_vgd0_v"
echo "bank_vgs3_v = $&bank_vgs3_v"
echo "bank_vgs2_v = $&bank_vgs2_v"
echo "bank_vgs1_v = $&bank_vgs1_v"
echo "bank_vgs0_v = $&bank_vgs0_v"

* reading error of every control cycle
let read_cycles = cycles
.include $ROOT/benches/core_reading.ctl

* sg13_hv stress, and its rise over the last two control cycles
let hv_last_to = t_stop
let hv_last_from = t_stop - 100e-9
let hv_prev_from = t_stop - 200e-9
.include $ROOT/build/hv/hv_stress.ctl
.endc
.end
