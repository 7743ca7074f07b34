detector reading against the switch-node peak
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

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
Vvref   vref_src 0    {1.0 + 0}
Rvref   vref_src vref 100
Vrdet   vref     vref_det 0
Vrthr   vref     vref_thr 0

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

* class-E crests from the power stage, broad (sel 0) or sharp (sel 1)
.include $ROOT/benches/crest_shapes.inc
.param sel = 0
Bpk     pk    0  v = (time < 130n ? pk0 : time < 230n ? pk1 : time < 330n ? pk2 : time < 430n ? pk3 :
+                     time < 530n ? pk4 : time < 630n ? pk5 : time < 730n ? pk6 : pk7)
Rpk     pk    0  1meg
Bsw     sw_src 0 v = v(pk) * ((1 - sel) * v(crest_broad) + sel * v(crest_sharp))
Rsw     sw_src sw 3                                 $ about the switch stack's on-resistance

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
Xbufhi  bhi   out_hi vdd_cmp 0 sg13g2_buf_1
Xbuflo  blo   out_lo vdd_cmp 0 sg13g2_buf_1

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
Xphase  clk   strobe reset vref_pg vdd_pg 0 phase_gen
Xcmphi  vdet  vth_hi strobe out_hi vdd_cmp 0 comparator
Xcmplo  vdet  vth_lo strobe out_lo vdd_cmp 0 comparator
Xdet    sw    vdet  reset vref_det vaux_det vdd_det 0 peak_detector
Xthr    vref_thr vth_hi vth_lo reset vaux_thr vdd_thr 0 threshold_ref

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
.include $ROOT/benches/reading_gain.ctl
let g = read_gain
let errmax = 0 * vector(8)
let worst = 0
let wrong = 0
let thi_dev = 0
let tlo_dev = 0

* one run for each crest shape
foreach sel 0 1
  set shape = broad
  if $sel = 1
    set shape = sharp
  end
  alterparam sel=$sel
  reset
  tran 10p 806n 0 20p
  let truth = vector(8)
  let reading = vector(8)
  let err = vector(8)
  let hi = 0 * vector(8)
  let lo = 0 * vector(8)
  let overhi = vector(8)
  let overlo = vector(8)
  let shape_worst = 0
  let shape_wrong = 0
  meas tran vddm find v(vdd_src) at=50n
  let half = vddm / 2

* reading and decisions at the end of each step
  let k = 0
  while k < 8
    let t1 = 60n + clk_delay + k * 100n
    let t2 = 99.95n + clk_delay + k * 100n
    let pk = -1
    let vd = -1
    let vl = -1
    let vh = -1
    meas tran pk max v(sw) from=$&t1 to=$&t2
    meas tran vd find v(vdet) at=$&t2
    meas tran vl find v(vth_lo) at=$&t2
    meas tran vh find v(vth_hi) at=$&t2
    if pk < -0.5 or vd < -0.5 or vl < -0.5 or vh < -0.5
      echo "measure failed at step $&k, $shape crest"
      quit 1
    end
    let t3 = t2 + 5.05n
    let dh = -1
    let dl = -1
    meas tran dh find v(out_hi) at=$&t3
    meas tran dl find v(out_lo) at=$&t3
    if dh < -0.5 or dl < -0.5
      echo "decision measure failed at step $&k, $shape crest"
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
    if dh > half
      let hi[k] = 1
    end
    if dl > half
      let lo[k] = 1
    end
    let overhi[k] = vd - vh
    let overlo[k] = vd - vl
    let truth[k] = pk
    let reading[k] = 4.4 + 5 * (vd - vl) / g
    let err[k] = abs(reading[k] - pk)
    if err[k] > shape_worst
      let shape_worst = err[k]
    end
    if err[k] > errmax[k]
      let errmax[k] = err[k]
    end
    let k = k + 1
  end

* figures of this shape
  let k = 0
  while k < 8
    set s = "$&k"
    let e = err[k]
    let t = truth[k]
    let r = reading[k]
    let dech = hi[k]
    let decl = lo[k]
    echo "error_{$shape}_step{$s}_v = $&e"
    echo "peak_{$shape}_step{$s}_v = $&t"
    echo "reading_{$shape}_step{$s}_v = $&r"
    echo "decision_hi_{$shape}_step{$s} = $&dech"
    echo "decision_lo_{$shape}_step{$s} = $&decl"
    let k = k + 1
  end
  let thr_hi = truth[3] + (truth[5] - truth[3]) * overhi[3] / (overhi[3] - overhi[5])
  let thr_lo = truth[1] + (truth[2] - truth[1]) * overlo[1] / (overlo[1] - overlo[2])
  echo "error_{$shape}_v = $&shape_worst"
  echo "wrong_decisions_{$shape} = $&shape_wrong"
  echo "threshold_hi_{$shape}_v = $&thr_hi"
  echo "threshold_lo_{$shape}_v = $&thr_lo"
  let t_2p5 = 99.95n + clk_delay
  meas tran vdet_2p5 find v(vdet) at=$&t_2p5
  echo "vdet_2p5_{$shape}_v = $&vdet_2p5"
  if shape_worst > worst
    let worst = shape_worst
  end
  let wrong = wrong + shape_wrong
  if abs(thr_hi - 4.7) >= abs(thi_dev)
    let thi_dev = thr_hi - 4.7
  end
  if abs(thr_lo - 4.4) >= abs(tlo_dev)
    let tlo_dev = thr_lo - 4.4
  end

* supply currents, from the broad run
  if $sel = 0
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
  end
end

* worse of the two shapes
let k = 0
while k < 8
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
