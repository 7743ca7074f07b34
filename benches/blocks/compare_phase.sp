* compare_phase  phase generator delay, strobe edges and current

*------------------------------------------------------------------
* options
*------------------------------------------------------------------
.option method=gear reltol=1e-4

*------------------------------------------------------------------
* parameters
*------------------------------------------------------------------
.param period = 100n
.csparam vhalf = {vdd/2}

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
Vdd     vdd     0    {vdd}
Vddc    vddc    0    {vdd}
Vref    vref_s  0    {1.0 + 0}
Rref    vref_s  vref 100
Vclk    clk_s   0    pulse(0 {vdd} 10n 1n 1n 49n {period})
Rclk    clk_s   clk  50

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
Creset  det_reset 0  100f
Xcmp1   inp inn strobe out1 vddc 0 comparator
Xcmp2   inp inn strobe out2 vddc 0 comparator
Vinp    inp     0    0.8
Vinn    inn     0    0.79
Xbuf1   o1 out1 vddc 0 sg13g2_buf_1
Xbuf2   o2 out2 vddc 0 sg13g2_buf_1

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
Xdut    clk strobe det_reset vref vdd 0 phase_gen

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
tran 20p 420n
let vh = vhalf

let t_rise = -1
let t_fall = -1
let s_rise = -1
let s_fall = -1
let i_avg = 0
let i_ref = 0
meas tran t_rise trig v(clk) val=$&vh rise=3 targ v(det_reset) val=$&vh rise=3
meas tran t_fall trig v(clk) val=$&vh fall=3 targ v(det_reset) val=$&vh fall=3
meas tran s_rise trig v(clk) val=$&vh rise=3 targ v(strobe) val=$&vh rise=3
meas tran s_fall trig v(clk) val=$&vh fall=3 targ v(strobe) val=$&vh fall=3
meas tran i_avg avg i(Vdd) from=310n to=410n
meas tran i_ref avg i(Vref) from=310n to=410n

if t_rise > 0 & t_fall > 0 & s_rise > 0 & s_fall > 0
  let rise_ns = t_rise*1e9
  let fall_ns = t_fall*1e9
  let srise_ns = s_rise*1e9
  let sfall_ns = s_fall*1e9
  let cur_ua = -i_avg*1e6
  let ref_ua = -i_ref*1e6
  echo "reset_rise_delay_ns = $&rise_ns"
  echo "reset_fall_delay_ns = $&fall_ns"
  echo "strobe_rise_delay_ns = $&srise_ns"
  echo "strobe_fall_delay_ns = $&sfall_ns"
  echo "vdd_current_ua = $&cur_ua"
  echo "vref_current_ua = $&ref_ua"
else
  echo "phase measurement failed"
end
.endc
.end
