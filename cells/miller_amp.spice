* two-stage Miller amplifier, PMOS inputs
.subckt miller_amp vdd vss inp inn out nbias pbias

* low-Vov PMOS level, 1 uA/sq
XMref plow nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdiode plow plow vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* tail, 80 uA
XMtail tail plow vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* input pair, wells tied to the tail
XMin1 first inp tail tail sg13_lv_pmos w=200u l=1u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XMin2 mirror inn tail tail sg13_lv_pmos w=200u l=1u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* mirror load
XMload1 mirror mirror vss vss sg13_lv_nmos w=24u l=6u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
XMload2 first mirror vss vss sg13_lv_nmos w=24u l=6u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u

* output stage, 100 uA
XMdrive out first vss vss sg13_lv_nmos w=18u l=1u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XMsource out plow vdd vdd sg13_lv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* compensation, 5.4 pF: margin at low gain, where C1 adds to the feedback
XRzero first zero vss rppd w=1u l=11u
XCc zero out cap_cmim w=60u l=60u

.ends miller_amp
