* output buffer unit: nmos follower per side, 30 uA
.subckt out_buffer vdd vss inp inn outp outn nbias

* followers
xmfp vdd inp outp vss sg13_lv_nmos w=7.8u l=0.5u ng=12 as=1.677p ad=1.482p ps=14.26u pd=12.36u
xmfn vdd inn outn vss sg13_lv_nmos w=7.8u l=0.5u ng=12 as=1.677p ad=1.482p ps=14.26u pd=12.36u

* local sink level, 2.5 uA
xmb1 pdiode nbias vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb2 pdiode pdiode vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb3 sinkbias pdiode vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb4 sinkbias sinkbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sinks, 30 uA; W/L 24 for a Vdsat under the 0.19 V output trough at fast_hot
xmsp outp sinkbias vss vss sg13_lv_nmos w=48u l=2u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
xmsn outn sinkbias vss vss sg13_lv_nmos w=48u l=2u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u

* wire loads, 0.2 fF/um over about 50 um
xcpp outp vss cparasitic c=10f
xcpn outn vss cparasitic c=10f

.ends out_buffer
