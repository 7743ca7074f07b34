power_bank: switch-node capacitance, on-bit Q, off drain-gate swing and q
*------------------------------------------------------------------
* options
*------------------------------------------------------------------
.option method=gear reltol=1e-4

*------------------------------------------------------------------
* parameters
*------------------------------------------------------------------
.param freq    = 915e6
.param lfeed   = 6.4e-9
.param code    = 0
.param von     = {vaux-0.6}
.param bit3    = {floor(code/8)}
.param bit2    = {floor(code/4)-2*floor(code/8)}
.param bit1    = {floor(code/2)-2*floor(code/4)}
.param bit0    = {code-2*floor(code/2)}

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
* swv steps 0 to 3.6 V for the charge measurements, and carries the AC probe
Vsw    swv  0    dc 0 ac 1 pwl(0 0 1n 0 2n 3.6)
Rsw    swv  sw   1
Vg3    g3s  0    {von*bit3}
Vg2    g2s  0    {von*bit2}
Vg1    g1s  0    {von*bit1}
Vg0    g0s  0    {von*bit0}
Rg3    g3s  g3   300
Rg2    g2s  g2   300
Rg1    g1s  g1   300
Rg0    g0s  g0   300
Vaux   vaux 0    {vaux}
Vgate  gate 0    0

* class-E-like hump for the off-bit swing, 5.0 V peak
Vhump  hv   0    pulse(0 5.0 0 0.27n 0.27n 10p 1.093n)
Rhump  hv   swh  1

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
Cdet1  sw   det  50f
Cdet2  det  0    200f
Rdet   det  0    1meg
Cwire  sw   0    150f
Cdeth1 swh  deth 50f
Cdeth2 deth 0    200f
Rdeth  deth 0    1meg

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
Vis    sw   sws  0
Xbias  vaux vcasc 0 casc_bias
Xstage sws  gate vcasc g3 g2 g1 g0 0 pa_stage

* second stage, switch and all bits off, under the hump
Xstageh swh 0 vcasc 0 0 0 0 0 pa_stage

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
let w = 2*pi*915e6

* charge over 0 to 3.6 V at code 0
tran 5p 2.5n
meas tran qs0 integ i(vis) from=1n to=2.5n
meas tran qt0 integ i(vsw) from=1n to=2.5n
let cs0 = qs0/3.6*1e12
let ct0 = -qt0/3.6
let q0 = 1/(w*sqrt(6.4e-9*ct0))
let ct0 = ct0*1e12
echo "stage_c0_pf = $&cs0"
echo "sw_total_c0_pf = $&ct0"
echo "q_code0 = $&q0"

* the same above 1.5 V, where the cascode is off and mid no longer charges
meas tran qt0h integ i(vsw) from=1.4167n to=2.5n
let ct0h = -qt0h/2.1
let q0h = 1/(w*sqrt(6.4e-9*ct0h))
echo "q_code0_above_1v5 = $&q0h"

* charge at code 15
alterparam code=15
reset
tran 5p 2.5n
meas tran qs15 integ i(vis) from=1n to=2.5n
meas tran qt15 integ i(vsw) from=1n to=2.5n
let cs15 = qs15/3.6*1e12
let ct15 = -qt15/3.6
let q15 = 1/(w*sqrt(6.4e-9*ct15))
let ct15 = ct15*1e12
echo "stage_c15_pf = $&cs15"
echo "sw_total_c15_pf = $&ct15"
echo "q_code15 = $&q15"
meas tran qt15h integ i(vsw) from=1.4167n to=2.5n
let ct15h = -qt15h/2.1
let q15h = 1/(w*sqrt(6.4e-9*ct15h))
echo "q_code15_above_1v5 = $&q15h"

* on Q per bit from the bit-node divider ratio
alterparam code=1
reset
ac lin 1 915e6 915e6
let r = v(xstage.n0)/v(sw)
let qb = (1-real(r))/imag(r)
echo "q_bit0 = $&qb"
alterparam code=2
reset
ac lin 1 915e6 915e6
let r = v(xstage.n1)/v(sw)
let qb = (1-real(r))/imag(r)
echo "q_bit1 = $&qb"
alterparam code=4
reset
ac lin 1 915e6 915e6
let r = v(xstage.n2)/v(sw)
let qb = (1-real(r))/imag(r)
echo "q_bit2 = $&qb"
alterparam code=8
reset
ac lin 1 915e6 915e6
let r = v(xstage.n3)/v(sw)
let qb = (1-real(r))/imag(r)
echo "q_bit3 = $&qb"

* off drain-gate swing under the hump, settled
tran 5p 60n
meas tran vdg3 max v(xstageh.n3) from=40n to=60n
meas tran vdg0 max v(xstageh.n0) from=40n to=60n
meas tran vmin3 min v(xstageh.n3) from=40n to=60n
meas tran vpk max v(swh) from=40n to=60n
echo "off_vdg_bit3_v = $&vdg3"
echo "off_vdg_bit0_v = $&vdg0"
echo "off_node_min_v = $&vmin3"
echo "hump_peak_v = $&vpk"
.endc
.end
