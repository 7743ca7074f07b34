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
.csparam crest_vdd = {vdd}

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

* nominal 50 ohm and each corner's VSWR 10:1 load; the control block
* connects one of them and opens the others
.include $ROOT/benches/crest_loads.spice
Rnom   ant   0       50
Rtt    ant   ant_tt  1e12
Rfc    ant   ant_fc  1e12
Rfh    ant   ant_fh  1e12
Xtt    ant_tt        crest_load_tt
Xfc    ant_fc        crest_load_ff_cold
Xfh    ant_fh        crest_load_ff_hot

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

* corner from its supply and temperature
let vdd_now = crest_vdd
let temp_now = $temp
let found = 0
if abs(vdd_now - 1.2) < 0.001 and abs(temp_now - 27) < 0.5
  let found = 1
  set vswr_leg = Rtt
end
if abs(vdd_now - 1.26) < 0.001 and abs(temp_now + 40) < 0.5
  let found = 1
  set vswr_leg = Rfc
end
if abs(vdd_now - 1.26) < 0.001 and abs(temp_now - 105) < 0.5
  let found = 1
  set vswr_leg = Rfh
end
if found = 0
  echo "crest_shapes: no VSWR 10:1 load for this corner"
  quit 1
end

* one settled period at each code and load
foreach leg 0 1
  set load = nominal
  if $leg = 1
    set load = vswr10
  end
  foreach code 15 8 0
    alterparam code=$code
    reset
    alter Rtt r=1e12
    alter Rfc r=1e12
    alter Rfh r=1e12
    if $leg = 0
      alter Rnom r=50
    else
      alter Rnom r=1e12
      alter $vswr_leg r=1m
    end
    tran 2p 65.58n 0 10p
    linearize v(sw)
    let pk = -1
    meas tran pk max v(sw) from=64.481n to=65.574n
    if pk < 0
      echo "crest_shapes: no crest at code $code, $load load"
      quit 1
    end
    wrdata crest_c{$code}_{$load}.txt v(sw)
    echo "peak_c{$code}_{$load}_v = $&pk"
  end
end
.endc
.end
