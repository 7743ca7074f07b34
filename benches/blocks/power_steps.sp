power_steps: settled peak, mid and off-switch stress at every code, VSWR 10:1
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
.param bit3    = {floor(code/8)}
.param bit2    = {floor(code/4)-2*floor(code/8)}
.param bit1    = {floor(code/2)-2*floor(code/4)}
.param bit0    = {code-2*floor(code/2)}

*------------------------------------------------------------------
* sources
*------------------------------------------------------------------
Vdd    vdd    0       {vdd}
Vaux   vaux   0       {vaux}
Vrf    rf_src 0       pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Rrf    rf_src rf_in   50
Vrst   rst    0       {vdd}
Vc3    code3  0       {vdd*bit3}
Vc2    code2  0       {vdd*bit2}
Vc1    code1  0       {vdd*bit1}
Vc0    code0  0       {vdd*bit0}

*------------------------------------------------------------------
* board
*------------------------------------------------------------------
Vfeed  vdd    feed0   0
Rfeed  feed0  feed1   1.4703
Lfeed  feed1  sw      6.4n
Rfilt  sw     filt1   9.8851
Lfilt  filt1  filt2   43n
Cfilt  filt2  ant     0.70p

* detector divider on sw
Cdet1  sw     det     50f
Cdet2  det    0       200f
Rdet   det    0       100k

*------------------------------------------------------------------
* load
*------------------------------------------------------------------
.include $ROOT/loads/vswr10.spice

*------------------------------------------------------------------
* DUT
*------------------------------------------------------------------
Xpower vdd vaux 0 rf_in sw rst code3 code2 code1 code0 clesta_power

*------------------------------------------------------------------
* control
*------------------------------------------------------------------
.control
set num_threads=1
save v(sw) v(xpower.xstage.mid) v(xpower.vcasc)
+ v(xpower.xstage.n3) v(xpower.xstage.n2) v(xpower.xstage.n1) v(xpower.xstage.n0)
+ v(xpower.g3) v(xpower.g2) v(xpower.g1) v(xpower.g0) v(xpower.xshift3.vlim) v(xpower.xshift0.vlim)

let peaks = vector(16)
let worst_step = 0
let worst_mid = 0
let worst_vgd = 0
let worst_vgs = 0
let worst_casc = 0
let worst_vlim = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  tran 2p 43.7n 0 10p

* settled over the last eight periods
  meas tran pk   max v(sw)               from=35n to=43.7n
  meas tran mid  max v(xpower.xstage.mid) from=35n to=43.7n
  let vgd = max(v(xpower.xstage.n3) - v(xpower.g3), v(xpower.xstage.n2) - v(xpower.g2))
  let vgd = max(vgd, max(v(xpower.xstage.n1) - v(xpower.g1), v(xpower.xstage.n0) - v(xpower.g0)))
  let vgs = max(max(v(xpower.g3), v(xpower.g2)), max(v(xpower.g1), v(xpower.g0)))
  let casc = v(sw) - v(xpower.vcasc)
  meas tran vgdpk  max vgd  from=35n to=43.7n
  meas tran vgspk  max vgs  from=35n to=43.7n
  meas tran cascpk max casc from=35n to=43.7n
  let vlim = max(v(xpower.xshift3.vlim), v(xpower.xshift0.vlim))
  meas tran vlimpk max vlim from=35n to=43.7n
  let peaks[$code] = pk
  echo "settled_peak_v_$code = $&pk"
  echo "mid_peak_v_$code = $&mid"
  echo "bank_vgd_v_$code = $&vgdpk"
  if mid > worst_mid
    let worst_mid = mid
  end
  if vgdpk > worst_vgd
    let worst_vgd = vgdpk
  end
  if vgspk > worst_vgs
    let worst_vgs = vgspk
  end
  if cascpk > worst_casc
    let worst_casc = cascpk
  end
  if vlimpk > worst_vlim
    let worst_vlim = vlimpk
  end
end

* largest change of the settled peak for one code step
let code = 1
dowhile code < 16
  let step = abs(peaks[code] - peaks[code - 1])
  if step > worst_step
    let worst_step = step
  end
  let code = code + 1
end
echo "bank_step_max_v = $&worst_step"
echo "mid_peak_max_v = $&worst_mid"
echo "bank_vgd_max_v = $&worst_vgd"
echo "bank_vgs_max_v = $&worst_vgs"
echo "cascode_vgd_max_v = $&worst_casc"
echo "vlim_max_v = $&worst_vlim"
.endc
.end
