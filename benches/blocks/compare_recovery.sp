* compare_recovery  decision on an input that settles late after reset

*------------------------------------------------------------------
* options
*------------------------------------------------------------------
.option method=gear reltol=1e-4

*------------------------------------------------------------------
* parameters
*------------------------------------------------------------------
.param period = 100n
.param vod    = 5m
.param cm_lo  = 0.6
.param cm_hi  = 0.8
.csparam vhalf = {vdd/2}

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
Vdd     vdd     0    {vdd}
Vclk    clk_s   0    pulse(0 {vdd} 10n 1n 1n 49n {period})
Rclk    clk_s   clk_b  50

* The held input leaves 0 V at 75 ns and reaches its threshold plus vod at
* 20, 10, 6, 4, 2 and 1 ns before the strobe at 110 ns of each 200 ns pair of
* cycles. It is back at 0 V for the strobe at 10 ns, which latches "below",
* so no right answer is inherited from the cycle before.
Bramp   ramp    0    v = (time > 200n) * (time - 200n*floor(time/200n) < 125n)
+                        * min(1, max(0, (time - 200n*floor(time/200n) - 75n)
+                        / (15n + 10n*(time > 400n) + 4n*(time > 600n) + 2n*(time > 800n)
+                           + 2n*(time > 1000n) + 1n*(time > 1200n))))
Bplo    inp_lo_s 0   v = ({cm_lo} + {vod}) * v(ramp)
Bphi    inp_hi_s 0   v = ({cm_hi} + {vod}) * v(ramp)
Vnlo    inn_lo_s 0   {cm_lo}
Vnhi    inn_hi_s 0   {cm_hi}
Rplo    inp_lo_s inp_lo 1k
Rnlo    inn_lo_s inn_lo 1k
Rphi    inp_hi_s inp_hi 1k
Rnhi    inn_hi_s inn_hi 1k
Cplo    inp_lo  0    0.4p
Cnlo    inn_lo  0    0.4p
Cphi    inp_hi  0    0.4p
Cnhi    inn_hi  0    0.4p

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
Xclkbuf clk clk_b vdd 0 sg13g2_buf_2
Xload1  o_lo out_lo vdd 0 sg13g2_buf_1
Xload2  o_hi out_hi vdd 0 sg13g2_buf_1

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
Xlo     inp_lo inn_lo clk out_lo vdd 0 comparator
Xhi     inp_hi inn_hi clk out_hi vdd 0 comparator

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
tran 20p 1330n
let vh = vhalf
let lead = vector(6)
let lead[0] = 20
let lead[1] = 10
let lead[2] = 6
let lead[3] = 4
let lead[4] = 2
let lead[5] = 1

* shortest lead down to which every decision is right
let settle_lo = -1
let settle_hi = -1
let lo_done = 0
let hi_done = 0
let failed = 0
let k = 0
while k < 6
  let t_test = 315n + 200n*k
  let t_prev = t_test - 100n
  let a = -1
  let b = -1
  let c = -1
  let d = -1
  meas tran a find v(out_lo) at=$&t_test
  meas tran b find v(out_hi) at=$&t_test
  meas tran c find v(out_lo) at=$&t_prev
  meas tran d find v(out_hi) at=$&t_prev
  if a < -0.5 | b < -0.5 | c < -0.5 | d < -0.5
    let failed = 1
  end
  if c > vh | d > vh
    let failed = 1
  end
  if lo_done = 0
    if a > vh
      let settle_lo = lead[k]
    else
      let lo_done = 1
    end
  end
  if hi_done = 0
    if b > vh
      let settle_hi = lead[k]
    else
      let hi_done = 1
    end
  end
  let k = k + 1
end

if failed = 0 & settle_lo > 0 & settle_hi > 0
  let worst = settle_lo
  if settle_hi > worst
    let worst = settle_hi
  end
  echo "settle_lo_ns = $&settle_lo"
  echo "settle_hi_ns = $&settle_hi"
  echo "settle_worst_ns = $&worst"
else
  echo "late input never decided right"
end
.endc
.end
