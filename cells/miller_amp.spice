* two-stage Miller amplifier, PMOS inputs
.subckt miller_amp vdd vss inp inn out nbias pbias

* low-Vov PMOS level, 1 uA/sq
XMref plow nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdiode plow plow vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* tail, 160 uA
* The first stage's gm sets GBW/A, the pole of the restore, near 300 kHz at slow_cold.
XMtail tail plow vdd vdd sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* input pair, wells tied to the tail
* near weak inversion for gm, and 400 um2 each for its offset
XMin1 first inp tail tail sg13_lv_pmos w=400u l=1u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
XMin2 mirror inn tail tail sg13_lv_pmos w=400u l=1u ng=40 as=79p ad=76p ps=435.8u pd=415.2u

* mirror load
* Long for matching and flicker noise; W/L 16 leaves the pair its Vsd at fast_hot. The slow
* mirror pole halves the gain near the crossover, which the margin relies on.
XMload1 mirror mirror vss vss sg13_lv_nmos w=96u l=6u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u
XMload2 first mirror vss vss sg13_lv_nmos w=96u l=6u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u

* output stage, 160 uA
* the driver at the loads' current density; the current sets the output pole
XMdrive out first vss vss sg13_lv_nmos w=28.8u l=1u ng=4 as=7.632p ad=5.472p ps=45.32u pd=30.32u
XMsource out plow vdd vdd sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* compensation, 5.4 pF: margin at low gain, where C1 adds to the feedback
XRzero first zero vss rppd w=1u l=11u
XCc zero out cap_cmim w=60u l=60u

.ends miller_amp
