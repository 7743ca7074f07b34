* compare_offset  comparator input offset from a slow ramp

*------------------------------------------------------------------
* options
*------------------------------------------------------------------
.option method=gear reltol=1e-4

*------------------------------------------------------------------
* parameters
*------------------------------------------------------------------
.param period = 100n
.param span   = 24m
.param cycles = 80
.param cm_lo  = 0.6
.param cm_hi  = 0.8
.param t_ramp = {cycles*period}
.csparam vhalf = {vdd/2}
.csparam step  = {span/cycles}

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
Vdd     vdd     0    {vdd}
Vclk    clk_s   0    pulse(0 {vdd} 10n 1n 1n 49n {period})
Rclk    clk_s   clk_b  50

* inp ramps by span/cycles each clock period, inn holds the common mode
Vplo    inp_lo_s 0   pwl(0 {cm_lo - span/2} 60n {cm_lo - span/2} {60n + t_ramp} {cm_lo + span/2})
Vnlo    inn_lo_s 0   {cm_lo}
Vphi    inp_hi_s 0   pwl(0 {cm_hi - span/2} 60n {cm_hi - span/2} {60n + t_ramp} {cm_hi + span/2})
Vnhi    inn_hi_s 0   {cm_hi}
Rplo    inp_lo_s inp_lo 10k
Rnlo    inn_lo_s inn_lo 10k
Rphi    inp_hi_s inp_hi 10k
Rnhi    inn_hi_s inn_hi 10k
Cplo    inp_lo  0    1p
Cnlo    inn_lo  0    1p
Cphi    inp_hi  0    1p
Cnhi    inn_hi  0    1p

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
tran 50p 8.2u 0 1n
let vh = vhalf
let half_step = step/2

* the first edge that flips out sees the ramp between one step and none past the threshold
let t_lo = -1
let t_hi = -1
meas tran t_lo when v(out_lo)=$&vh rise=1 td=40n
meas tran t_hi when v(out_hi)=$&vh rise=1 td=40n
meas tran lo_start find v(out_lo) at=55n
meas tran hi_start find v(out_hi) at=55n

if t_lo > 0 & t_hi > 0 & lo_start < vh & hi_start < vh
  let t_lo_edge = t_lo - 3n
  let t_hi_edge = t_hi - 3n
  let diff_lo = v(inp_lo) - v(inn_lo)
  let diff_hi = v(inp_hi) - v(inn_hi)
  meas tran d_lo find diff_lo at=$&t_lo_edge
  meas tran d_hi find diff_hi at=$&t_hi_edge
  let offset_lo = (d_lo - half_step)*1e3
  let offset_hi = (d_hi - half_step)*1e3
  echo "offset_lo_mv = $&offset_lo"
  echo "offset_hi_mv = $&offset_hi"
else
  echo "offset ramp found no threshold"
end
.endc
.end
