power_shift: bank gate level shifter timing, levels and static current
*------------------------------------------------------------------
* options
*------------------------------------------------------------------
.option method=gear reltol=1e-4

*------------------------------------------------------------------
* parameters
*------------------------------------------------------------------
.param tedge   = 100p
.param tramp   = 200n

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
* timing cell on steady supplies
Vdd    vdd    0  {vdd}
Vaux   vaux   0  {vaux}
Vbit   bits   0  pwl(0 0 20n 0 {20n+tedge} {vdd} 250n {vdd} {250n+tedge} 0)
Vrst   rsts   0  pwl(0 {vdd} 290n {vdd} {290n+tedge} 0 330n 0 {330n+tedge} {vdd})
Rbit   bits   bitin  100
Rrst   rsts   rstin  100

* vaux ramp with vdd held at 0
Vddb   vddb   0  0
Vauxb  vauxb  0  pwl(0 0 {tramp} {vaux})

* vaux and vdd ramp together, rst_n released at 300 ns
Vddc   vddc   0  pwl(0 0 {tramp} {vdd})
Vauxc  vauxc  0  pwl(0 0 {tramp} {vaux})
Vrstc  rstcs  0  pwl(0 0 300n 0 {300n+tedge} {vdd})
Rrstc  rstcs  rstcin 100

* held in reset with vdd present, on its own vaux source
Vauxd  vauxd  0  {vaux}

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
* every cell drives the gate of a bank bit 3 switch, its drain held at vdd
* The cascode gate is held from its own source, so the vaux currents are the shifters' alone.
Vcasc  vcasc  0  1.8
Vswa   swas   0  {vdd}
Rswa   swas   swa  1
Rswb   swb    0  1
Rswc   swc    0  1
Rswd   swd    0  1

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
Xbufa  bita   bitin  vdd  0    sg13g2_buf_1
Xbufr  rsta   rstin  vdd  0    sg13g2_buf_1
Xlsa   bita   rsta   ga   vdd  vaux  0  level_shift
Xstga  swa    0  vcasc  ga 0 0 0  0  pa_stage

Xbufb  bitb   0      vddb 0    sg13g2_buf_1
Xbufq  rstb   0      vddb 0    sg13g2_buf_1
Xlsb   bitb   rstb   gb   vddb vauxb 0  level_shift
Xstgb  swb    0  vcasc  gb 0 0 0  0  pa_stage

Xbufc  bitc   0      vddc 0    sg13g2_buf_1
Xbufs  rstc   rstcin vddc 0    sg13g2_buf_1
Xlsc   bitc   rstc   gc   vddc vauxc 0  level_shift
Xstgc  swc    0  vcasc  gc 0 0 0  0  pa_stage

Xbufd  bitd   0      vdd  0    sg13g2_buf_1
Xbufh  rsth   0      vdd  0    sg13g2_buf_1
Xlsd   bitd   rsth   gd   vdd  vauxd 0  level_shift
Xstgd  swd    0  vcasc  gd 0 0 0  0  pa_stage

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
tran 10p 400n 0 20p

* levels
meas tran vddv   find v(vdd)        at=10n
meas tran vhigh  find v(ga)         at=248n
meas tran vlow   find v(ga)         at=18n
meas tran vrail  find v(xlsa.vlim)  at=248n
meas tran vrst   find v(ga)         at=328n
meas tran vrel2  find v(ga)         at=348n
let hbit = vddv/2
let hgate = vhigh/2
let lgate = vhigh/10

* delays from the bit edge at the buffer output
meas tran trise trig v(bita) val=$&hbit rise=1 targ v(ga) val=$&hgate rise=1
meas tran tfall trig v(bita) val=$&hbit fall=1 targ v(ga) val=$&hgate fall=1
meas tran tdone trig v(bita) val=$&hbit fall=1 targ v(ga) val=$&lgate fall=1
let tdiff = (tfall-trise)*1e9
let trise = trise*1e9
let tfall = tfall*1e9
let tdone = tdone*1e9

* static current, bleed included
meas tran qh integ i(vaux) from=235n to=248n
meas tran ql integ i(vaux) from=5n  to=18n
meas tran qd integ i(vdd)  from=235n to=248n
let ihigh = -qh/13n*1e6
let ilow  = -ql/13n*1e6
let idd   = -qd/13n*1e6
meas tran qb integ i(vauxb) from=350n to=398n
let inovdd = -qb/48n*1e6

* vdd absent and power-on ramp
meas tran vnovdd find v(gb)  at=300n
meas tran vrailb find v(xlsb.vlim) at=300n
meas tran vpwr   find v(gc)  at=150n
meas tran vpwr2  find v(gc)  at=290n
meas tran vrel   find v(gc)  at=380n
meas tran vhold  find v(xlsd.vlim) at=398n

echo "gate_high_v = $&vhigh"
echo "gate_low_v = $&vlow"
echo "rail_v = $&vrail"
echo "rise_delay_ns = $&trise"
echo "fall_delay_ns = $&tfall"
echo "fall_minus_rise_ns = $&tdiff"
echo "fall_done_ns = $&tdone"
echo "rst_low_gate_v = $&vrst"
echo "rst_high_gate_v = $&vrel2"
echo "vaux_static_high_ua = $&ihigh"
echo "vaux_static_low_ua = $&ilow"
echo "vdd_static_ua = $&idd"
echo "vaux_static_novdd_ua = $&inovdd"
echo "novdd_gate_v = $&vnovdd"
echo "novdd_rail_v = $&vrailb"
echo "ramp_gate_150n_v = $&vpwr"
echo "ramp_gate_290n_v = $&vpwr2"
echo "released_gate_v = $&vrel"
echo "reset_hold_rail_v = $&vhold"
.endc
.end
