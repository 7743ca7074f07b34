*------------------------------------------------------------------
* pa_stage.spice  cascoded class-E switch and tuning bank
*------------------------------------------------------------------
.subckt pa_stage sw gate vcasc g3 g2 g1 g0 vss

* switch and cascode
* The kit gives the cascode about 35 ohm mm of gate resistance, so its gate rises with
* sw while it still conducts and it keeps charging mid. A cascode with few wide
* fingers, a vcasc that stays near 1.7 V and a capacitor at mid hold mid down.
XMlv   mid    gate   vss    vss  sg13_lv_nmos w=1600u  l=0.13u ng=320  $ 0.4 ohm
XMhv   sw     vcasc  mid    vss  sg13_hv_nmos w=1000u  l=0.45u ng=30   $ 33 um fingers keep its body from following sw
XCm    mid    vss    cap_cmim w=34.64u l=34.64u                      $ 1.8 pF, less makes mid exceed 1.5 V at ff_cold

* fixed shunt at sw
XCsh   sw     vss    cap_cmim w=7.68u l=7.68u                        $ trims sw to 2.4 pF at code 0

* bit 0
XCs0a  sw  n0  cap_cmim w=9.47u l=9.47u                           $ 135 fF unit
XCp0a  n0  vss cap_cmim w=7.34u l=7.34u                           $ 0.6 of the unit keeps the off swing under 3 V
XMs0   n0  g0  vss vss sg13_hv_nmos w=55u   l=0.45u ng=5          $ 11 um fingers, Q above 20 at ss_hot

* bit 1
XCs1a  sw  n1  cap_cmim w=9.47u l=9.47u
XCs1b  sw  n1  cap_cmim w=9.47u l=9.47u
XCp1a  n1  vss cap_cmim w=7.34u l=7.34u
XCp1b  n1  vss cap_cmim w=7.34u l=7.34u
XMs1   n1  g1  vss vss sg13_hv_nmos w=110u  l=0.45u ng=10

* bit 2
XCs2a  sw  n2  cap_cmim w=9.47u l=9.47u
XCs2b  sw  n2  cap_cmim w=9.47u l=9.47u
XCs2c  sw  n2  cap_cmim w=9.47u l=9.47u
XCs2d  sw  n2  cap_cmim w=9.47u l=9.47u
XCp2a  n2  vss cap_cmim w=7.34u l=7.34u
XCp2b  n2  vss cap_cmim w=7.34u l=7.34u
XCp2c  n2  vss cap_cmim w=7.34u l=7.34u
XCp2d  n2  vss cap_cmim w=7.34u l=7.34u
XMs2   n2  g2  vss vss sg13_hv_nmos w=220u  l=0.45u ng=20

* bit 3
XCs3a  sw  n3  cap_cmim w=9.47u l=9.47u
XCs3b  sw  n3  cap_cmim w=9.47u l=9.47u
XCs3c  sw  n3  cap_cmim w=9.47u l=9.47u
XCs3d  sw  n3  cap_cmim w=9.47u l=9.47u
XCs3e  sw  n3  cap_cmim w=9.47u l=9.47u
XCs3f  sw  n3  cap_cmim w=9.47u l=9.47u
XCs3g  sw  n3  cap_cmim w=9.47u l=9.47u
XCs3h  sw  n3  cap_cmim w=9.47u l=9.47u
XCp3a  n3  vss cap_cmim w=7.34u l=7.34u
XCp3b  n3  vss cap_cmim w=7.34u l=7.34u
XCp3c  n3  vss cap_cmim w=7.34u l=7.34u
XCp3d  n3  vss cap_cmim w=7.34u l=7.34u
XCp3e  n3  vss cap_cmim w=7.34u l=7.34u
XCp3f  n3  vss cap_cmim w=7.34u l=7.34u
XCp3g  n3  vss cap_cmim w=7.34u l=7.34u
XCp3h  n3  vss cap_cmim w=7.34u l=7.34u
XMs3   n3  g3  vss vss sg13_hv_nmos w=440u  l=0.45u ng=40
.ends
