* three fingers of one pair, the last drawn the other way round; a wider finger on the same nets;
* a finger of another gate; a wiring capacitor and a continuation line
.subckt pair d g s b
X0 d g s b sg13_lv_nmos ad=2p pd=12u as=1p ps=6u w=10u l=1u pre_layout=0
X1 d g s b sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=10u l=1u pre_layout=0
X2 s g d b sg13_lv_nmos ad=1p pd=6u as=3p
+ ps=18u w=10u l=1u pre_layout=0
X3 d g s b sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=1u pre_layout=0
X4 d s s b sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=10u l=1u pre_layout=0
Cw0 d g 1.5e-16
.ends
