* written by scripts/fold_extracted.py from tests/cases/fold_fingers.spice: 5 MOS fingers folded into 3 devices, every other element as extracted
* three fingers of one pair, the last drawn the other way round; a wider finger on the same nets;
* a finger of another gate; a wiring capacitor and a continuation line
.subckt pair d g s b
X0 d g s b sg13_lv_nmos l=1u pre_layout=0 w=10u m=3 as=1e-12 ad=2e-12 ps=6e-06 pd=1.2e-05
X3 d g s b sg13_lv_nmos l=1u pre_layout=0 w=5u m=1 as=1e-12 ad=1e-12 ps=6e-06 pd=6e-06
X4 d s s b sg13_lv_nmos l=1u pre_layout=0 w=10u m=1 as=1e-12 ad=1e-12 ps=6e-06 pd=6e-06
Cw0 d g 1.5e-16
.ends
