*------------------------------------------------------------------
* casc_bias.spice  cascode gate divider and decoupling
*------------------------------------------------------------------
.subckt casc_bias vaux vcasc vss

* cascode bias divider
* The lower leg ends in two diodes, so vcasc follows the cascode threshold and barely
* follows vaux. The silicided poly above them rises 3100 ppm/K and cancels the diodes'
* fall with temperature, so the hot corners keep cascode drive. vcasc stays between
* 1.72 V (ff_cold, where mid is highest) and 1.84 V (ss_cold).
XRtop  vaux   vcasc  vss    rppd w=2u l=19.4u b=0                     $ 0.5 to 0.7 mA
XRbot  vcasc  vbot   vss    rsil w=2u l=136u  b=0                     $ 0.25 V at tt, 1.74 V at ff_hot where rppd gave 1.64 V
XMd1   vbot   vbot   vdiode vss  sg13_hv_nmos w=80u    l=0.45u ng=8
XMd2   vdiode vdiode vss    vss  sg13_lv_nmos w=40u    l=0.13u ng=8

* cascode gate decoupling
XCd0   vcasc  vss    cap_cmim w=45u l=45u                            $ ten of these make 30 pF
XCd1   vcasc  vss    cap_cmim w=45u l=45u
XCd2   vcasc  vss    cap_cmim w=45u l=45u
XCd3   vcasc  vss    cap_cmim w=45u l=45u
XCd4   vcasc  vss    cap_cmim w=45u l=45u
XCd5   vcasc  vss    cap_cmim w=45u l=45u
XCd6   vcasc  vss    cap_cmim w=45u l=45u
XCd7   vcasc  vss    cap_cmim w=45u l=45u
XCd8   vcasc  vss    cap_cmim w=45u l=45u
XCd9   vcasc  vss    cap_cmim w=45u l=45u

.ends
