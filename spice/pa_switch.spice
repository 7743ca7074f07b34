*------------------------------------------------------------------
* pa_switch.spice  cascoded class-E switch and its bias
*------------------------------------------------------------------
.subckt pa_switch sw gate vaux vss

* switch and cascode
* The kit gives the cascode about 35 ohm mm of gate resistance, so its gate rises with
* sw while it still conducts and it keeps charging mid. A cascode with few wide
* fingers, a vcasc that stays near 1.7 V and a capacitor at mid hold mid down.
XMlv   mid    gate   vss    vss  sg13_lv_nmos w=1600u  l=0.13u ng=320  $ 0.4 ohm
XMhv   sw     vcasc  mid    vss  sg13_hv_nmos w=1000u  l=0.45u ng=30   $ 33 um fingers keep its body from following sw
XCm    mid    vss    cap_cmim w=34.64u l=34.64u                      $ 1.8 pF, less makes mid exceed 1.5 V at ff_cold

* cascode bias divider
* The lower leg ends in two diodes, so vcasc follows the cascode threshold and barely
* follows vaux. It stays between 1.72 and 1.83 V over the corners.
XRtop  vaux   vcasc  vss    rppd w=2u l=19.4u b=0                     $ 0.5 to 0.7 mA
XRbot  vcasc  vbot   vss    rppd w=2u l=2.6u  b=0                     $ sets vcasc 24 mV above 1.7 V at ff_cold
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

* fixed shunt at sw
XCsh   sw     vss    cap_cmim w=7.68u l=7.68u                        $ trims sw to 2.4 pF at code 0
.ends
