*------------------------------------------------------------------
* cap_bank.spice  four-bit switched capacitor bank at sw
*------------------------------------------------------------------
.subckt cap_bank sw g3 g2 g1 g0 vss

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
