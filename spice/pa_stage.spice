*------------------------------------------------------------------
* pa_stage.spice  cascoded class-E switch and tuning bank
*------------------------------------------------------------------
.subckt pa_stage sw gate vcasc g3 g2 g1 g0 vss

* switch and cascode
* The kit gives the cascode about 35 ohm mm of gate resistance, so its gate rises with
* sw while it still conducts and it keeps charging mid. A wider cascode or a smaller
* mid capacitor buys efficiency but lifts mid over 1.5 V at the fast corners.
XMlv   mid    gate   vss    vss  sg13_lv_nmos w=2000u  l=0.13u ng=400  $ 0.3 ohm, 5 um fingers, +0.05 dB at ss_hot
XMhv   sw     vcasc  mid    vss  sg13_hv_nmos w=1000u  l=0.45u ng=30   $ 33 um fingers, wider lifts mid at ff_cold
XCm    mid    vss    cap_cmim w=31u    l=31u                         $ 1.45 pF, least that keeps mid under 1.5 V

* fixed shunt at sw
XCsh   sw     vss    cap_cmim w=7.68u  l=7.68u                       $ 90 fF trim, the bank sets q

* bank
* The first crest from rest comes at code 15 after the feed coil has charged for a whole
* half period, to about 0.1 A. The 200 fF unit holds it to 4.80 V at ff_cold, where the
* 135 fF unit reached 5.29 V, and the larger off bank also lifts efficiency at code 0.

* bit 0
XCs0a  sw   n0   cap_cmim w=11.53u l=11.53u   $ 200 fF unit
XCp0a  n0   vss  cap_cmim w=8.93u  l=8.93u   $ 0.6 of the unit keeps the off drain-gate under 3 V
XMs0   n0   g0   vss  vss  sg13_hv_nmos w=80u       l=0.45u ng=7    $ 11.4 um fingers, Q above 20 at ss_hot

* bit 1
XCs1a  sw   n1   cap_cmim w=11.53u l=11.53u
XCs1b  sw   n1   cap_cmim w=11.53u l=11.53u
XCp1a  n1   vss  cap_cmim w=8.93u  l=8.93u
XCp1b  n1   vss  cap_cmim w=8.93u  l=8.93u
XMs1   n1   g1   vss  vss  sg13_hv_nmos w=160u      l=0.45u ng=14

* bit 2
XCs2a  sw   n2   cap_cmim w=11.53u l=11.53u
XCs2b  sw   n2   cap_cmim w=11.53u l=11.53u
XCs2c  sw   n2   cap_cmim w=11.53u l=11.53u
XCs2d  sw   n2   cap_cmim w=11.53u l=11.53u
XCp2a  n2   vss  cap_cmim w=8.93u  l=8.93u
XCp2b  n2   vss  cap_cmim w=8.93u  l=8.93u
XCp2c  n2   vss  cap_cmim w=8.93u  l=8.93u
XCp2d  n2   vss  cap_cmim w=8.93u  l=8.93u
XMs2   n2   g2   vss  vss  sg13_hv_nmos w=320u      l=0.45u ng=28

* bit 3
XCs3a  sw   n3   cap_cmim w=11.53u l=11.53u
XCs3b  sw   n3   cap_cmim w=11.53u l=11.53u
XCs3c  sw   n3   cap_cmim w=11.53u l=11.53u
XCs3d  sw   n3   cap_cmim w=11.53u l=11.53u
XCs3e  sw   n3   cap_cmim w=11.53u l=11.53u
XCs3f  sw   n3   cap_cmim w=11.53u l=11.53u
XCs3g  sw   n3   cap_cmim w=11.53u l=11.53u
XCs3h  sw   n3   cap_cmim w=11.53u l=11.53u
XCp3a  n3   vss  cap_cmim w=8.93u  l=8.93u
XCp3b  n3   vss  cap_cmim w=8.93u  l=8.93u
XCp3c  n3   vss  cap_cmim w=8.93u  l=8.93u
XCp3d  n3   vss  cap_cmim w=8.93u  l=8.93u
XCp3e  n3   vss  cap_cmim w=8.93u  l=8.93u
XCp3f  n3   vss  cap_cmim w=8.93u  l=8.93u
XCp3g  n3   vss  cap_cmim w=8.93u  l=8.93u
XCp3h  n3   vss  cap_cmim w=8.93u  l=8.93u
XMs3   n3   g3   vss  vss  sg13_hv_nmos w=640u      l=0.45u ng=56
.ends
