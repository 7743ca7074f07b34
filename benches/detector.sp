detector reading against the switch-node peak over the crest set
*------------------------------------------------------------------
* detector.sp  peak detector, thresholds and decisions
*------------------------------------------------------------------

*------------------------------------------------------------------
* options
*------------------------------------------------------------------
.option method=gear reltol=1e-3

*------------------------------------------------------------------
* parameters
*------------------------------------------------------------------
.param frf     = 915e6
.param pk0 = 2.50  pk1 = 4.20  pk2 = 4.42  pk3 = 4.68
.param pk4 = 5.00  pk5 = 4.90  pk6 = 4.55  pk7 = 3.50
* Every second strobe falls on a crest and the others between crests, because in the
* core the strobe can fall at any phase of the carrier.
.param clk_delay = 0.32n
.csparam clk_delay = {clk_delay}
* comparator input capacitance at tt, from the model's comparator run
.param cmp_in  = 67f

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
Vvref   vref_src 0    {1.0 + 0}
Rvref   vref_src vref 100
Vrdet   vref     vref_det 0
Vrthr   vref     vref_thr 0
Evref   vref_more 0   vref 0 1                      $ the added detectors must not load vref

Vdd     vdd_src  0    {vdd}
Vddet   vdd_src  vdd_det  0
Vddthr  vdd_src  vdd_thr  0
Vaux    vaux_src 0    {vaux}
Vaxdet  vaux_src vaux_det 0
Vaxthr  vaux_src vaux_thr 0

Vclk    clk_src  0    pulse(0 {vdd} {clk_delay} 1n 1n 49n 100n)
Rclk    clk_src  clk  50
Vddpg   vdd_src  vdd_pg   0
Vrpg    vref     vref_pg  0
Vddcmp  vdd_src  vdd_cmp  0

* crest heights, one for each 100 ns control cycle
Bpk     pk    0  v = (time < 130n ? pk0 : time < 230n ? pk1 : time < 330n ? pk2 : time < 430n ? pk3 :
+                     time < 530n ? pk4 : time < 630n ? pk5 : time < 730n ? pk6 : pk7)
Rpk     pk    0  1meg

* class-E crest set from the power stage
.include $ROOT/benches/crest_shapes.inc

* narrowest and broadest crests of the set, eight heights
Bsw_c0_vswr10_ff_cold src_c0_vswr10_ff_cold 0 v = v(pk) * v(crest_c0_vswr10_ff_cold)
Bsw_c15_nominal_tt    src_c15_nominal_tt    0 v = v(pk) * v(crest_c15_nominal_tt)

* Each of the other detectors runs four shapes of similar width at 2.5 V
* and then the same four at 5.0 V in reverse, so that the height changes
* once. A reading depends on the cycle before it: after a 2.5 V fall the
* held peak is up to 60 mV high at the next strobe, and the 5.0 V reading
* that follows the rise from 2.5 V is 20 to 30 mV low.
Bsw_mux0 src_mux0 0 v = time < 130n ? 2.5*v(crest_c0_vswr10_ff_hot) :
+   time < 230n ? 2.5*v(crest_c0_vswr10_tt) :
+   time < 330n ? 2.5*v(crest_c8_vswr10_ff_cold) :
+   time < 430n ? 2.5*v(crest_c0_nominal_ff_cold) :
+   time < 530n ? 5.0*v(crest_c0_nominal_ff_cold) :
+   time < 630n ? 5.0*v(crest_c8_vswr10_ff_cold) :
+   time < 730n ? 5.0*v(crest_c0_vswr10_tt) :
+   5.0*v(crest_c0_vswr10_ff_hot)
Bsw_mux1 src_mux1 0 v = time < 130n ? 2.5*v(crest_c8_vswr10_ff_hot) :
+   time < 230n ? 2.5*v(crest_c8_vswr10_tt) :
+   time < 330n ? 2.5*v(crest_c0_nominal_ff_hot) :
+   time < 430n ? 2.5*v(crest_c0_nominal_tt) :
+   time < 530n ? 5.0*v(crest_c0_nominal_tt) :
+   time < 630n ? 5.0*v(crest_c0_nominal_ff_hot) :
+   time < 730n ? 5.0*v(crest_c8_vswr10_tt) :
+   5.0*v(crest_c8_vswr10_ff_hot)
Bsw_mux2 src_mux2 0 v = time < 130n ? 2.5*v(crest_c15_vswr10_ff_cold) :
+   time < 230n ? 2.5*v(crest_c15_vswr10_ff_hot) :
+   time < 330n ? 2.5*v(crest_c15_vswr10_tt) :
+   time < 430n ? 2.5*v(crest_c8_nominal_ff_cold) :
+   time < 530n ? 5.0*v(crest_c8_nominal_ff_cold) :
+   time < 630n ? 5.0*v(crest_c15_vswr10_tt) :
+   time < 730n ? 5.0*v(crest_c15_vswr10_ff_hot) :
+   5.0*v(crest_c15_vswr10_ff_cold)
Bsw_mux3 src_mux3 0 v = time < 130n ? 2.5*v(crest_c8_nominal_ff_hot) :
+   time < 230n ? 2.5*v(crest_c8_nominal_tt) :
+   time < 330n ? 2.5*v(crest_c15_nominal_ff_cold) :
+   time < 430n ? 2.5*v(crest_c15_nominal_ff_hot) :
+   time < 530n ? 5.0*v(crest_c15_nominal_ff_hot) :
+   time < 630n ? 5.0*v(crest_c15_nominal_ff_cold) :
+   time < 730n ? 5.0*v(crest_c8_nominal_tt) :
+   5.0*v(crest_c8_nominal_ff_hot)
Rsw_c0_vswr10_ff_cold src_c0_vswr10_ff_cold sw_c0_vswr10_ff_cold 3
Rsw_c15_nominal_tt    src_c15_nominal_tt    sw_c15_nominal_tt    3
Rsw_mux0 src_mux0 sw_mux0 3
Rsw_mux1 src_mux1 sw_mux1 3
Rsw_mux2 src_mux2 sw_mux2 3
Rsw_mux3 src_mux3 sw_mux3 3

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
Xbufhi_c0_vswr10_ff_cold bhi_c0_vswr10_ff_cold out_hi_c0_vswr10_ff_cold vdd_cmp 0 sg13g2_buf_1
Xbuflo_c0_vswr10_ff_cold blo_c0_vswr10_ff_cold out_lo_c0_vswr10_ff_cold vdd_cmp 0 sg13g2_buf_1
Xbufhi_c15_nominal_tt    bhi_c15_nominal_tt    out_hi_c15_nominal_tt    vdd_cmp 0 sg13g2_buf_1
Xbuflo_c15_nominal_tt    blo_c15_nominal_tt    out_lo_c15_nominal_tt    vdd_cmp 0 sg13g2_buf_1

* comparator inputs of the detectors without comparators
Cin_mux0 vdet_mux0 0 {2*cmp_in}
Cin_mux1 vdet_mux1 0 {2*cmp_in}
Cin_mux2 vdet_mux2 0 {2*cmp_in}
Cin_mux3 vdet_mux3 0 {2*cmp_in}

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
* Six detectors share one threshold ladder and phase generator. The
* narrowest and broadest shapes each have their own detector and
* comparators and run eight heights. The other sixteen shapes are
* sequenced four to a detector at two heights, because a detector for
* every shape cost 356 CPU-seconds at tt, over twice the budget, and one
* detector for the whole set would need 40 control cycles. Each
* detector carries its own mismatch draw, so the worst over the set is
* taken over six draws. The broadest shape's detector alone is on the
* metered supplies and on vref itself.
Xphase  clk   strobe reset vref_pg vdd_pg 0 phase_gen
Xthr    vref_thr vth_hi vth_lo reset vaux_thr vdd_thr 0 threshold_ref
Xcmphi_c0_vswr10_ff_cold vdet_c0_vswr10_ff_cold vth_hi strobe out_hi_c0_vswr10_ff_cold vdd_cmp 0 comparator
Xcmplo_c0_vswr10_ff_cold vdet_c0_vswr10_ff_cold vth_lo strobe out_lo_c0_vswr10_ff_cold vdd_cmp 0 comparator
Xcmphi_c15_nominal_tt    vdet_c15_nominal_tt    vth_hi strobe out_hi_c15_nominal_tt    vdd_cmp 0 comparator
Xcmplo_c15_nominal_tt    vdet_c15_nominal_tt    vth_lo strobe out_lo_c15_nominal_tt    vdd_cmp 0 comparator
Xdet_c0_vswr10_ff_cold sw_c0_vswr10_ff_cold vdet_c0_vswr10_ff_cold reset vref_more vaux_src vdd_src 0 peak_detector
Xdet_c15_nominal_tt    sw_c15_nominal_tt    vdet_c15_nominal_tt    reset vref_det  vaux_det vdd_det 0 peak_detector
Xdet_mux0 sw_mux0 vdet_mux0 reset vref_more vaux_src vdd_src 0 peak_detector
Xdet_mux1 sw_mux1 vdet_mux1 reset vref_more vaux_src vdd_src 0 peak_detector
Xdet_mux2 sw_mux2 vdet_mux2 reset vref_more vaux_src vdd_src 0 peak_detector
Xdet_mux3 sw_mux3 vdet_mux3 reset vref_more vaux_src vdd_src 0 peak_detector

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
.include $ROOT/benches/reading_gain.ctl
let g = read_gain
save v(vdd_src) v(strobe) v(reset) v(vth_hi) v(vth_lo) v(out_hi_c0_vswr10_ff_cold) v(out_lo_c0_vswr10_ff_cold)
save v(out_hi_c15_nominal_tt) v(out_lo_c15_nominal_tt)
save v(sw_c0_vswr10_ff_cold) v(vdet_c0_vswr10_ff_cold) v(sw_c15_nominal_tt) v(vdet_c15_nominal_tt)
save v(sw_mux0) v(vdet_mux0) v(sw_mux1) v(vdet_mux1) v(sw_mux2) v(vdet_mux2) v(sw_mux3) v(vdet_mux3)
save i(Vaxdet) i(Vddet) i(Vrdet) i(Vaxthr) i(Vrthr)
tran 10p 806n 0 20p

let steps = 8
let vl = vector(8)
let vh = vector(8)
let errmax = 0 * vector(8)
let worst = 0
let wrong = 0
let thi_dev = 0
let tlo_dev = 0
meas tran vddm find v(vdd_src) at=50n
let half = vddm / 2

* thresholds at the end of each step
let k = 0
while k < steps
  let t2 = 99.95n + clk_delay + k * 100n
  let l = -1
  let h = -1
  meas tran l find v(vth_lo) at=$&t2
  meas tran h find v(vth_hi) at=$&t2
  if l < -0.5 or h < -0.5
    echo "threshold measure failed at step $&k"
    quit 1
  end
  let vl[k] = l
  let vh[k] = h
  let k = k + 1
end

* narrowest and broadest shapes, eight heights up and down
foreach shape c0_vswr10_ff_cold c15_nominal_tt
  let truth = vector(8)
  let overhi = vector(8)
  let overlo = vector(8)
  let shape_worst = 0
  let k = 0
  while k < steps
    let t1 = 60n + clk_delay + k * 100n
    let t2 = 99.95n + clk_delay + k * 100n
    let pk = -1
    let vd = -1
    meas tran pk max v(sw_$shape) from=$&t1 to=$&t2
    meas tran vd find v(vdet_$shape) at=$&t2
    if pk < -0.5 or vd < -0.5
      echo "measure failed at step $&k, crest_$shape"
      quit 1
    end
    let overhi[k] = vd - vh[k]
    let overlo[k] = vd - vl[k]
    let truth[k] = pk
    let r = 4.4 + 5 * (vd - vl[k]) / g
    let e = abs(r - pk)
    if e > shape_worst
      let shape_worst = e
    end
    if e > errmax[k]
      let errmax[k] = e
    end
    set s = "$&k"
    echo "peak_crest_{$shape}_step{$s}_v = $&pk"
    echo "reading_crest_{$shape}_step{$s}_v = $&r"
    echo "error_crest_{$shape}_step{$s}_v = $&e"
    let k = k + 1
  end
  echo "error_crest_{$shape}_v = $&shape_worst"
  if shape_worst > worst
    let worst = shape_worst
  end

* trip points from the readings either side of each threshold
  let thr_hi = truth[3] + (truth[5] - truth[3]) * overhi[3] / (overhi[3] - overhi[5])
  let thr_lo = truth[1] + (truth[2] - truth[1]) * overlo[1] / (overlo[1] - overlo[2])
  echo "threshold_hi_crest_{$shape}_v = $&thr_hi"
  echo "threshold_lo_crest_{$shape}_v = $&thr_lo"
  if abs(thr_hi - 4.7) >= abs(thi_dev)
    let thi_dev = thr_hi - 4.7
  end
  if abs(thr_lo - 4.4) >= abs(tlo_dev)
    let tlo_dev = thr_lo - 4.4
  end
end

* every other shape at 2.5 and 5.0 V, four shapes on each detector in
* the order of Bsw_mux0 to Bsw_mux3
let index = 0
foreach shape c0_vswr10_ff_hot c0_vswr10_tt c8_vswr10_ff_cold c0_nominal_ff_cold c8_vswr10_ff_hot c8_vswr10_tt c0_nominal_ff_hot c0_nominal_tt c15_vswr10_ff_cold c15_vswr10_ff_hot c15_vswr10_tt c8_nominal_ff_cold c8_nominal_ff_hot c8_nominal_tt c15_nominal_ff_cold c15_nominal_ff_hot
  let mux = floor(index / 4)
  let place = index - 4 * mux
  set m = "$&mux"
  let pair = vector(2)
  let reads = vector(2)
  let shape_worst = 0
  let j = 0
  while j < 2
    let k = place + j * (7 - 2 * place)
    let t1 = 60n + clk_delay + k * 100n
    let t2 = 99.95n + clk_delay + k * 100n
    let pk = -1
    let vd = -1
    meas tran pk max v(sw_mux$m) from=$&t1 to=$&t2
    meas tran vd find v(vdet_mux$m) at=$&t2
    if pk < -0.5 or vd < -0.5
      echo "measure failed at step $&k, crest_$shape"
      quit 1
    end
    let r = 4.4 + 5 * (vd - vl[k]) / g
    let e = abs(r - pk)
    let pair[j] = pk
    let reads[j] = r
    if e > shape_worst
      let shape_worst = e
    end
    if e > errmax[4 * j]
      let errmax[4 * j] = e
    end
    set s = "$&j"
    echo "peak_crest_{$shape}_step{$s}_v = $&pk"
    echo "reading_crest_{$shape}_step{$s}_v = $&r"
    echo "error_crest_{$shape}_step{$s}_v = $&e"
    let j = j + 1
  end
  let slope = (reads[1] - reads[0]) / (pair[1] - pair[0])
  echo "slope_crest_{$shape} = $&slope"
  echo "error_crest_{$shape}_v = $&shape_worst"
  if shape_worst > worst
    let worst = shape_worst
  end
  let index = index + 1
end

* comparator decisions on the narrowest and broadest shapes
foreach shape c0_vswr10_ff_cold c15_nominal_tt
  let shape_wrong = 0
  let k = 0
  while k < steps
    let t1 = 60n + clk_delay + k * 100n
    let t2 = 99.95n + clk_delay + k * 100n
    let t3 = t2 + 5.05n
    let pk = -1
    let dh = -1
    let dl = -1
    meas tran pk max v(sw_$shape) from=$&t1 to=$&t2
    meas tran dh find v(out_hi_$shape) at=$&t3
    meas tran dl find v(out_lo_$shape) at=$&t3
    if pk < -0.5 or dh < -0.5 or dl < -0.5
      echo "decision measure failed at step $&k, crest_$shape"
      quit 1
    end
    if abs(pk - 4.7) > 0.15
      if (dh > half) ne (pk > 4.7)
        let shape_wrong = shape_wrong + 1
      end
    end
    if abs(pk - 4.4) > 0.15
      if (dl > half) ne (pk > 4.4)
        let shape_wrong = shape_wrong + 1
      end
    end
    set s = "$&k"
    let dech = 0
    let decl = 0
    if dh > half
      let dech = 1
    end
    if dl > half
      let decl = 1
    end
    echo "decision_hi_crest_{$shape}_step{$s} = $&dech"
    echo "decision_lo_crest_{$shape}_step{$s} = $&decl"
    let k = k + 1
  end
  echo "wrong_decisions_crest_{$shape} = $&shape_wrong"
  let wrong = wrong + shape_wrong
end

* supply currents of the broadest shape's detector
meas tran idet avg i(Vaxdet) from=0 to=800n
meas tran iddet avg i(Vddet) from=0 to=800n
meas tran irdet avg i(Vrdet) from=0 to=800n
meas tran ithr avg i(Vaxthr) from=0 to=800n
meas tran irthr avg i(Vrthr) from=0 to=800n
let detector_ua = 1e6 * (idet + iddet + irdet)
let replica_ua = 1e6 * (ithr + irdet)
let ladder_ua = 1e6 * (irthr - irdet)
echo "detector_ua = $&detector_ua"
echo "replica_ua = $&replica_ua"
echo "ladder_ua = $&ladder_ua"

* worst over the set
let k = 0
while k < steps
  set s = "$&k"
  let e = errmax[k]
  echo "error_step{$s}_v = $&e"
  let k = k + 1
end
let threshold_hi = 4.7 + thi_dev
let threshold_lo = 4.4 + tlo_dev
echo "error_v = $&worst"
echo "wrong_decisions = $&wrong"
echo "threshold_hi_v = $&threshold_hi"
echo "threshold_lo_v = $&threshold_lo"
.endc
.end
