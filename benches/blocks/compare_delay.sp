* compare_delay  comparator decision time and current at 2 mV

*------------------------------------------------------------------
* options
*------------------------------------------------------------------
.option method=gear reltol=1e-4

*------------------------------------------------------------------
* parameters
*------------------------------------------------------------------
.param period = 100n
.param vdiff  = 2m
.param cm_lo  = 0.6
.param cm_hi  = 0.8
.param cm_kick = 0.7
.csparam vhalf = {vdd/2}

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
Vdd     vdd     0    {vdd}
Vddc    vddc    0    {vdd}
Vclk    clk_s   0    pulse(0 {vdd} 10n 1n 1n 49n {period})
Rclk    clk_s   clk_b  50

* inputs swap sign every cycle, mid-way through the low clock phase
Vplo    inp_lo_s 0   pulse({cm_lo - vdiff/2} {cm_lo + vdiff/2} 60n 1n 1n 99n {2*period})
Vnlo    inn_lo_s 0   pulse({cm_lo + vdiff/2} {cm_lo - vdiff/2} 60n 1n 1n 99n {2*period})
Vphi    inp_hi_s 0   pulse({cm_hi - vdiff/2} {cm_hi + vdiff/2} 60n 1n 1n 99n {2*period})
Vnhi    inn_hi_s 0   pulse({cm_hi + vdiff/2} {cm_hi - vdiff/2} 60n 1n 1n 99n {2*period})
Rplo    inp_lo_s inp_lo 10k
Rnlo    inn_lo_s inn_lo 10k
Rphi    inp_hi_s inp_hi 10k
Rnhi    inn_hi_s inn_hi 10k
Cplo    inp_lo  0    1p
Cnlo    inn_lo  0    1p
Cphi    inp_hi  0    1p
Cnhi    inn_hi  0    1p

* kickback onto a held 1 pF node
Vkick   kick_s  0    {cm_kick}
Rpk     kick_s  inp_k 1meg
Rnk     kick_s  inn_k 1meg
Cpk     inp_k   0    1p
Cnk     inn_k   0    1p

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
Xclkbuf clk clk_b vdd 0 sg13g2_buf_2
Xload1  o_lo out_lo vdd 0 sg13g2_buf_1
Xload2  o_hi out_hi vdd 0 sg13g2_buf_1

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
Xlo     inp_lo inn_lo clk out_lo vddc 0 comparator
Xhi     inp_hi inn_hi clk out_hi vddc 0 comparator
Xkick   inp_k  inn_k  clk out_k  vdd  0 comparator
Xload3  o_k out_k vdd 0 sg13g2_buf_1

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
tran 10p 450n
let vh = vhalf

let lo_rise = -1
let lo_fall = -1
let hi_rise = -1
let hi_fall = -1
let i_avg = 0
meas tran lo_rise trig v(clk) val=$&vh td=300n rise=1 targ v(out_lo) val=$&vh td=300n rise=1
meas tran lo_fall trig v(clk) val=$&vh td=400n rise=1 targ v(out_lo) val=$&vh td=400n fall=1
meas tran hi_rise trig v(clk) val=$&vh td=300n rise=1 targ v(out_hi) val=$&vh td=300n rise=1
meas tran hi_fall trig v(clk) val=$&vh td=400n rise=1 targ v(out_hi) val=$&vh td=400n fall=1
meas tran i_avg avg i(Vddc) from=210n to=410n
meas tran lo_hold find v(out_lo) at=395n
meas tran k_before find v(inp_k) at=309n
meas tran k_min min v(inp_k) from=309n to=330n
meas tran k_after find v(inp_k) at=359n
meas tran k_fall_max max v(inp_k) from=359n to=380n
meas tran hi_hold find v(out_hi) at=395n

let held = (lo_hold gt 1.8*vh) & (hi_hold gt 1.8*vh)
if lo_rise > 0 & lo_fall > 0 & hi_rise > 0 & hi_fall > 0 & held
  let lo_rise_ns = lo_rise*1e9
  let lo_fall_ns = lo_fall*1e9
  let hi_rise_ns = hi_rise*1e9
  let hi_fall_ns = hi_fall*1e9
  let worst = lo_rise_ns
  if lo_fall_ns > worst
    let worst = lo_fall_ns
  end
  if hi_rise_ns > worst
    let worst = hi_rise_ns
  end
  if hi_fall_ns > worst
    let worst = hi_fall_ns
  end
  let pair_ua = -i_avg*1e6
  let kick_peak_fc = (k_before - k_min)*1e-12*1e15
  let kick_net_fc = (k_before - k_after)*1e-12*1e15
  let kick_reset_fc = (k_fall_max - k_after)*1e-12*1e15
  echo "delay_lo_rise_ns = $&lo_rise_ns"
  echo "delay_lo_fall_ns = $&lo_fall_ns"
  echo "delay_hi_rise_ns = $&hi_rise_ns"
  echo "delay_hi_fall_ns = $&hi_fall_ns"
  echo "delay_worst_ns = $&worst"
  echo "pair_current_ua = $&pair_ua"
  echo "kick_strobe_peak_fc = $&kick_peak_fc"
  echo "kick_strobe_net_fc = $&kick_net_fc"
  echo "kick_reset_peak_fc = $&kick_reset_fc"
else
  echo "decision or hold measurement failed"
end
.endc
.end
