monitor_stress: hv gate voltages of the monitor in every supply state
*------------------------------------------------------------------
* monitor_stress.sp  monitor hv device voltages over supply states
*------------------------------------------------------------------

*------------------------------------------------------------------
* options
*------------------------------------------------------------------
.option method=gear reltol=1e-3

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
* vaux first (0 to 1.6 us), then vdd first (1.6 to 2.6 us)
Vaux    vaux_src 0    pwl(0 0  200n {vaux}  1400n {vaux}  1600n 0  2000n 0  2200n {vaux})
Rvaux   vaux_src vaux 0.5
Vdd     vdd_src  0    pwl(0 0  500n 0  700n {vdd}  1000n {vdd}  1100n 0  1600n 0  1800n {vdd})
Rvdd    vdd_src  vdd  0.05
Vvref   vref_src 0    {1.0 + 0}
Rvref   vref_src vref 100
Vclk    clk_src  0    pulse(0 {vdd} 0 1n 1n 49n 100n)
Bclk    clk      0    v = min(v(clk_src), v(vdd))

* 5.0 V sharp crests while both supplies are up
.include $ROOT/benches/crest_shapes.inc
Brf     rf_on    0    v = (time > 720n && time < 1000n) || (time > 2220n) ? 5.0 : 0
Rrf     rf_on    0    1meg
Bsw     sw_src   0    v = v(rf_on) * v(crest_narrowest)
Rsw     sw_src   sw   3

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
Xmon    vdd vaux 0 sw vref clk above_hi above_lo clesta_monitor
Chi     above_hi 0    5f
Clo     above_lo 0    5f

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
tran 20p 2.6u 0 50p
let worst_vg = 0

let vgd = abs(v(xmon.xdetector.vlim) - v(xmon.xdetector.vlim))
let vgs = abs(v(xmon.xdetector.vlim) - v(vaux))
let vds = abs(v(xmon.xdetector.vlim) - v(vaux))
meas tran det_lim_vgd max vgd
meas tran det_lim_vgs max vgs
meas tran det_lim_vds max vds
if det_lim_vgd > worst_vg
  let worst_vg = det_lim_vgd
end
if det_lim_vgs > worst_vg
  let worst_vg = det_lim_vgs
end
echo "det_lim_vgd_v = $&det_lim_vgd"
echo "det_lim_vgs_v = $&det_lim_vgs"
echo "det_lim_vds_v = $&det_lim_vds"

let vgd = abs(v(vdd) - v(xmon.xdetector.pb))
let vgs = abs(v(vdd) - v(xmon.xdetector.ns))
let vds = abs(v(xmon.xdetector.pb) - v(xmon.xdetector.ns))
meas tran det_cas_vgd max vgd
meas tran det_cas_vgs max vgs
meas tran det_cas_vds max vds
if det_cas_vgd > worst_vg
  let worst_vg = det_cas_vgd
end
if det_cas_vgs > worst_vg
  let worst_vg = det_cas_vgs
end
echo "det_cas_vgd_v = $&det_cas_vgd"
echo "det_cas_vgs_v = $&det_cas_vgs"
echo "det_cas_vds_v = $&det_cas_vds"

let vgd = abs(v(xmon.xdetector.pb) - v(xmon.xdetector.pb))
let vgs = abs(v(xmon.xdetector.pb) - v(xmon.xdetector.vlim))
let vds = abs(v(xmon.xdetector.pb) - v(xmon.xdetector.vlim))
meas tran det_mirror_in_vgd max vgd
meas tran det_mirror_in_vgs max vgs
meas tran det_mirror_in_vds max vds
if det_mirror_in_vgd > worst_vg
  let worst_vg = det_mirror_in_vgd
end
if det_mirror_in_vgs > worst_vg
  let worst_vg = det_mirror_in_vgs
end
echo "det_mirror_in_vgd_v = $&det_mirror_in_vgd"
echo "det_mirror_in_vgs_v = $&det_mirror_in_vgs"
echo "det_mirror_in_vds_v = $&det_mirror_in_vds"

let vgd = abs(v(xmon.xdetector.pb) - v(xmon.xdetector.lift))
let vgs = abs(v(xmon.xdetector.pb) - v(xmon.xdetector.vlim))
let vds = abs(v(xmon.xdetector.lift) - v(xmon.xdetector.vlim))
meas tran det_mirror_out_vgd max vgd
meas tran det_mirror_out_vgs max vgs
meas tran det_mirror_out_vds max vds
if det_mirror_out_vgd > worst_vg
  let worst_vg = det_mirror_out_vgd
end
if det_mirror_out_vgs > worst_vg
  let worst_vg = det_mirror_out_vgs
end
echo "det_mirror_out_vgd_v = $&det_mirror_out_vgd"
echo "det_mirror_out_vgs_v = $&det_mirror_out_vgs"
echo "det_mirror_out_vds_v = $&det_mirror_out_vds"

let vgd = abs(v(xmon.xdetector.tap) - 0)
let vgs = abs(v(xmon.xdetector.tap) - v(xmon.xdetector.lift))
let vds = abs(0 - v(xmon.xdetector.lift))
meas tran det_shift_vgd max vgd
meas tran det_shift_vgs max vgs
meas tran det_shift_vds max vds
if det_shift_vgd > worst_vg
  let worst_vg = det_shift_vgd
end
if det_shift_vgs > worst_vg
  let worst_vg = det_shift_vgs
end
echo "det_shift_vgd_v = $&det_shift_vgd"
echo "det_shift_vgs_v = $&det_shift_vgs"
echo "det_shift_vds_v = $&det_shift_vds"

let vgd = abs(v(xmon.xdetector.lift) - v(xmon.xdetector.vlim))
let vgs = abs(v(xmon.xdetector.lift) - v(xmon.xdetector.hold))
let vds = abs(v(xmon.xdetector.vlim) - v(xmon.xdetector.hold))
meas tran det_follower_vgd max vgd
meas tran det_follower_vgs max vgs
meas tran det_follower_vds max vds
if det_follower_vgd > worst_vg
  let worst_vg = det_follower_vgd
end
if det_follower_vgs > worst_vg
  let worst_vg = det_follower_vgs
end
echo "det_follower_vgd_v = $&det_follower_vgd"
echo "det_follower_vgs_v = $&det_follower_vgs"
echo "det_follower_vds_v = $&det_follower_vds"

let vgd = abs(v(xmon.xref.vlim) - v(xmon.xref.vlim))
let vgs = abs(v(xmon.xref.vlim) - v(vaux))
let vds = abs(v(xmon.xref.vlim) - v(vaux))
meas tran ref_lim_vgd max vgd
meas tran ref_lim_vgs max vgs
meas tran ref_lim_vds max vds
if ref_lim_vgd > worst_vg
  let worst_vg = ref_lim_vgd
end
if ref_lim_vgs > worst_vg
  let worst_vg = ref_lim_vgs
end
echo "ref_lim_vgd_v = $&ref_lim_vgd"
echo "ref_lim_vgs_v = $&ref_lim_vgs"
echo "ref_lim_vds_v = $&ref_lim_vds"

let vgd = abs(v(vdd) - v(xmon.xref.pb))
let vgs = abs(v(vdd) - v(xmon.xref.ns))
let vds = abs(v(xmon.xref.pb) - v(xmon.xref.ns))
meas tran ref_cas_vgd max vgd
meas tran ref_cas_vgs max vgs
meas tran ref_cas_vds max vds
if ref_cas_vgd > worst_vg
  let worst_vg = ref_cas_vgd
end
if ref_cas_vgs > worst_vg
  let worst_vg = ref_cas_vgs
end
echo "ref_cas_vgd_v = $&ref_cas_vgd"
echo "ref_cas_vgs_v = $&ref_cas_vgs"
echo "ref_cas_vds_v = $&ref_cas_vds"

let vgd = abs(v(xmon.xref.pb) - v(xmon.xref.pb))
let vgs = abs(v(xmon.xref.pb) - v(xmon.xref.vlim))
let vds = abs(v(xmon.xref.pb) - v(xmon.xref.vlim))
meas tran ref_mirror_in_vgd max vgd
meas tran ref_mirror_in_vgs max vgs
meas tran ref_mirror_in_vds max vds
if ref_mirror_in_vgd > worst_vg
  let worst_vg = ref_mirror_in_vgd
end
if ref_mirror_in_vgs > worst_vg
  let worst_vg = ref_mirror_in_vgs
end
echo "ref_mirror_in_vgd_v = $&ref_mirror_in_vgd"
echo "ref_mirror_in_vgs_v = $&ref_mirror_in_vgs"
echo "ref_mirror_in_vds_v = $&ref_mirror_in_vds"

let vgd = abs(v(xmon.xref.pb) - v(xmon.xref.lhi))
let vgs = abs(v(xmon.xref.pb) - v(xmon.xref.vlim))
let vds = abs(v(xmon.xref.lhi) - v(xmon.xref.vlim))
meas tran ref_mirror_hi_vgd max vgd
meas tran ref_mirror_hi_vgs max vgs
meas tran ref_mirror_hi_vds max vds
if ref_mirror_hi_vgd > worst_vg
  let worst_vg = ref_mirror_hi_vgd
end
if ref_mirror_hi_vgs > worst_vg
  let worst_vg = ref_mirror_hi_vgs
end
echo "ref_mirror_hi_vgd_v = $&ref_mirror_hi_vgd"
echo "ref_mirror_hi_vgs_v = $&ref_mirror_hi_vgs"
echo "ref_mirror_hi_vds_v = $&ref_mirror_hi_vds"

let vgd = abs(v(xmon.xref.pb) - v(xmon.xref.llo))
let vgs = abs(v(xmon.xref.pb) - v(xmon.xref.vlim))
let vds = abs(v(xmon.xref.llo) - v(xmon.xref.vlim))
meas tran ref_mirror_lo_vgd max vgd
meas tran ref_mirror_lo_vgs max vgs
meas tran ref_mirror_lo_vds max vds
if ref_mirror_lo_vgd > worst_vg
  let worst_vg = ref_mirror_lo_vgd
end
if ref_mirror_lo_vgs > worst_vg
  let worst_vg = ref_mirror_lo_vgs
end
echo "ref_mirror_lo_vgd_v = $&ref_mirror_lo_vgd"
echo "ref_mirror_lo_vgs_v = $&ref_mirror_lo_vgs"
echo "ref_mirror_lo_vds_v = $&ref_mirror_lo_vds"

let vgd = abs(v(xmon.xref.thi) - 0)
let vgs = abs(v(xmon.xref.thi) - v(xmon.xref.lhi))
let vds = abs(0 - v(xmon.xref.lhi))
meas tran ref_shift_hi_vgd max vgd
meas tran ref_shift_hi_vgs max vgs
meas tran ref_shift_hi_vds max vds
if ref_shift_hi_vgd > worst_vg
  let worst_vg = ref_shift_hi_vgd
end
if ref_shift_hi_vgs > worst_vg
  let worst_vg = ref_shift_hi_vgs
end
echo "ref_shift_hi_vgd_v = $&ref_shift_hi_vgd"
echo "ref_shift_hi_vgs_v = $&ref_shift_hi_vgs"
echo "ref_shift_hi_vds_v = $&ref_shift_hi_vds"

let vgd = abs(v(xmon.xref.tlo) - 0)
let vgs = abs(v(xmon.xref.tlo) - v(xmon.xref.llo))
let vds = abs(0 - v(xmon.xref.llo))
meas tran ref_shift_lo_vgd max vgd
meas tran ref_shift_lo_vgs max vgs
meas tran ref_shift_lo_vds max vds
if ref_shift_lo_vgd > worst_vg
  let worst_vg = ref_shift_lo_vgd
end
if ref_shift_lo_vgs > worst_vg
  let worst_vg = ref_shift_lo_vgs
end
echo "ref_shift_lo_vgd_v = $&ref_shift_lo_vgd"
echo "ref_shift_lo_vgs_v = $&ref_shift_lo_vgs"
echo "ref_shift_lo_vds_v = $&ref_shift_lo_vds"

let vgd = abs(v(xmon.xref.lhi) - v(xmon.xref.vlim))
let vgs = abs(v(xmon.xref.lhi) - v(xmon.vth_hi))
let vds = abs(v(xmon.xref.vlim) - v(xmon.vth_hi))
meas tran ref_follower_hi_vgd max vgd
meas tran ref_follower_hi_vgs max vgs
meas tran ref_follower_hi_vds max vds
if ref_follower_hi_vgd > worst_vg
  let worst_vg = ref_follower_hi_vgd
end
if ref_follower_hi_vgs > worst_vg
  let worst_vg = ref_follower_hi_vgs
end
echo "ref_follower_hi_vgd_v = $&ref_follower_hi_vgd"
echo "ref_follower_hi_vgs_v = $&ref_follower_hi_vgs"
echo "ref_follower_hi_vds_v = $&ref_follower_hi_vds"

let vgd = abs(v(xmon.xref.llo) - v(xmon.xref.vlim))
let vgs = abs(v(xmon.xref.llo) - v(xmon.vth_lo))
let vds = abs(v(xmon.xref.vlim) - v(xmon.vth_lo))
meas tran ref_follower_lo_vgd max vgd
meas tran ref_follower_lo_vgs max vgs
meas tran ref_follower_lo_vds max vds
if ref_follower_lo_vgd > worst_vg
  let worst_vg = ref_follower_lo_vgd
end
if ref_follower_lo_vgs > worst_vg
  let worst_vg = ref_follower_lo_vgs
end
echo "ref_follower_lo_vgd_v = $&ref_follower_lo_vgd"
echo "ref_follower_lo_vgs_v = $&ref_follower_lo_vgs"
echo "ref_follower_lo_vds_v = $&ref_follower_lo_vds"

meas tran vlim_det_max max v(xmon.xdetector.vlim)
meas tran vlim_ref_max max v(xmon.xref.vlim)
meas tran vlim_det_rf min v(xmon.xdetector.vlim) from=750n to=1000n
echo "vlim_det_max_v = $&vlim_det_max"
echo "vlim_ref_max_v = $&vlim_ref_max"
echo "vlim_det_rf_min_v = $&vlim_det_rf"
echo "worst_hv_gate_v = $&worst_vg"
.endc
.end
