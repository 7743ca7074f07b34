*------------------------------------------------------------------
* pa_switch.spice  cascoded class-E switch and its bias
*------------------------------------------------------------------
.subckt pa_switch sw gate vaux vss

* switch and cascode
XMlv   mid   gate   vss  vss  sg13_lv_nmos w=1600u  l=0.13u ng=320   $ 0.4 ohm, and its drain capacitance holds mid down
XMhv   sw    vcasc  mid  vss  sg13_hv_nmos w=1000u  l=0.45u ng=100   $ 2.4 ohm at vgs 1.8 V

* cascode bias divider
XRtop  vaux  vcasc  vss  rppd w=2u l=19.4u b=0                        $ 1.4 kohm Thevenin, 45 ns with decap
XRbot  vcasc vss    vss  rppd w=2u l=24.2u b=0                        $ ratio 0.555, 1.83 V at vaux 3.3 V

* cascode gate decoupling
XCd0   vcasc vss  cap_cmim w=45u l=45u                                $ ten of these make 30 pF
XCd1   vcasc vss  cap_cmim w=45u l=45u
XCd2   vcasc vss  cap_cmim w=45u l=45u
XCd3   vcasc vss  cap_cmim w=45u l=45u
XCd4   vcasc vss  cap_cmim w=45u l=45u
XCd5   vcasc vss  cap_cmim w=45u l=45u
XCd6   vcasc vss  cap_cmim w=45u l=45u
XCd7   vcasc vss  cap_cmim w=45u l=45u
XCd8   vcasc vss  cap_cmim w=45u l=45u
XCd9   vcasc vss  cap_cmim w=45u l=45u

* fixed shunt at sw
XCsh   sw    vss  cap_cmim w=4.5u l=4.5u                               $ trims sw to 2.4 pF at code 0
.ends
