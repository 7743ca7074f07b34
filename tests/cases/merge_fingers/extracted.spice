* extracted test cell for the finger merge
.subckt cell d g s b vss
X0 d s cap_cmim l=5u w=5u
X1 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u pre_layout=0
X2 s g d b sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=1u l=0.13u pre_layout=0
X3 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X4 d vss s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u pre_layout=0
X5 d g s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.26u pre_layout=0
C1 d vss 1.5e-15
.ends cell
