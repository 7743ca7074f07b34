crest_shapes: settled switch-node periods for the detector testbench
*------------------------------------------------------------------
* crest_shapes.sp  switch-node waveforms for the crest table
*------------------------------------------------------------------

*------------------------------------------------------------------
* options
*------------------------------------------------------------------
.option method=gear reltol=1e-4

*------------------------------------------------------------------
* parameters
*------------------------------------------------------------------
.param freq    = 915e6
.param period  = {1/freq}
.param code    = 0
.param von     = {vaux-0.6}
.param bit3    = {floor(code/8)}
.param bit2    = {floor(code/4)-2*floor(code/8)}
.param bit1    = {floor(code/2)-2*floor(code/4)}
.param bit0    = {code-2*floor(code/2)}

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
Vdd    vdd   0    {vdd}
Vaux   vaux  0    {vaux}
Vrf    rf    0    pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
Rrf    rf    gate 1
Vg3    g3s   0    {von*bit3}
Vg2    g2s   0    {von*bit2}
Vg1    g1s   0    {von*bit1}
Vg0    g0s   0    {von*bit0}
Rg3    g3s   g3   300
Rg2    g2s   g2   300
Rg1    g1s   g1   300
Rg0    g0s   g0   300

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
* feed coil, Q 25
Lfeed  vdd   fr   6.4n
Rfeed  fr    sw   1.47

* output filter, Q 25
C0     sw    f1   0.70p
L0     f1    f2   43n
R0     f2    ant  9.9

* nominal 50 ohm and the VSWR 10:1 load, one of them opened by alter
Rnom   ant   0    50
.include $ROOT/loads/vswr10.spice

* detector divider and pad wiring
Cdet1  sw    det  50f
Cdet2  det   0    200f
Rdet   det   0    1meg
Cwire  sw    0    150f

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
Xbias  vaux  vcasc 0 casc_bias
Xsw    sw    gate vcasc g3 g2 g1 g0 0 pa_stage

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* broad crest: code 0 into 50 ohm
alterparam code=0
reset
alter Rload r=1e12
tran 2p 65.58n 0 10p
linearize v(sw)
meas tran pk_broad max v(sw) from=64.481n to=65.574n
wrdata $ROOT/build/crest_broad.txt v(sw)
echo "peak_broad_v = $&pk_broad"

* sharp crests: codes 15 and 7 into the VSWR 10:1 load
foreach code 15 7
  alterparam code=$code
  reset
  alter Rnom r=1e12
  tran 2p 65.58n 0 10p
  linearize v(sw)
  meas tran pk max v(sw) from=64.481n to=65.574n
  wrdata $ROOT/build/crest_vswr_c{$code}.txt v(sw)
  echo "peak_c{$code}_v = $&pk"
end
.endc
.end
