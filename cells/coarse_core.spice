* V-I core: followers, sinks, R2 string with force and sense taps, R1, top sources
.subckt coarse_core vdd vss gatep gaten sensep sensen corep coren cm ctrl nbias coarse_hi

* followers; the gatep follower drains into coren
xmfp coren gatep forcep vss sg13_lv_nmos w=48u l=0.5u ng=10 as=10.56p ad=9.12p ps=62u pd=51.8u
xmfn corep gaten forcen vss sg13_lv_nmos w=48u l=0.5u ng=10 as=10.56p ad=9.12p ps=62u pd=51.8u

* local sink level, 5 uA into a long diode
xmb1 pdiode nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb2 pdiode pdiode vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb3 sinkbias pdiode vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb4 sinkbias sinkbias vss vss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* follower sinks, 40 uA
* W/L 40 keeps Vdsat near 0.13 V at fast_hot, where the force node swings to 0.19 V at code 0;
* the width stays at 160 um because a wider drain costs the V-I loop its margin at slow_cold
xmsp forcep sinkbias vss vss sg13_lv_nmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
xmsn forcen sinkbias vss vss sg13_lv_nmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* top sources, about 100 uA each at typical: follower plus offset-loop return
xmtp corep ctrl vdd vdd sg13_lv_pmos w=112u l=1u ng=10 as=24.64p ad=21.28p ps=138.8u pd=115.8u
xmtn coren ctrl vdd vdd sg13_lv_pmos w=112u l=1u ng=10 as=24.64p ad=21.28p ps=138.8u pd=115.8u

* load R1, two 10 kohm halves
xr1p corep cm vss rppd w=1u l=38.421u
xr1n cm coren vss rppd w=1u l=38.421u

* R2 string, outer tap first; the fine string's segments
xrsp0 tapp0 tapp1 vss rppd w=2u l=7.241u
xrsn0 tapn0 tapn1 vss rppd w=2u l=7.241u
xrsp1 tapp1 tapp2 vss rppd w=2u l=6.272u
xrsn1 tapn1 tapn2 vss rppd w=2u l=6.272u
xrsp2 tapp2 tapp3 vss rppd w=2u l=5.444u
xrsn2 tapn2 tapn3 vss rppd w=2u l=5.444u
xrsp3 tapp3 tapp4 vss rppd w=2u l=4.732u
xrsn3 tapn3 tapn4 vss rppd w=2u l=4.732u
xrsp4 tapp4 tapp5 vss rppd w=2u l=4.118u
xrsn4 tapn4 tapn5 vss rppd w=2u l=4.118u
xrsp5 tapp5 tapp6 vss rppd w=4u l=7.432u
xrsn5 tapn5 tapn6 vss rppd w=4u l=7.432u
xrsp6 tapp6 tapp7 vss rppd w=4u l=6.510u
xrsn6 tapn6 tapn7 vss rppd w=4u l=6.510u
xrsp7 tapp7 tapp8 vss rppd w=4u l=5.706u
xrsn7 tapn7 tapn8 vss rppd w=4u l=5.706u
xrsp8 tapp8 tapp9 vss rppd w=4u l=5.005u
xrsn8 tapn8 tapn9 vss rppd w=4u l=5.005u
xrsp9 tapp9 tapp10 vss rppd w=4u l=4.391u
xrsn9 tapn9 tapn10 vss rppd w=4u l=4.391u
xrsp10 tapp10 tapp11 vss rppd w=4u l=3.852u
xrsn10 tapn10 tapn11 vss rppd w=4u l=3.852u
xrsp11 tapp11 tapp12 vss rppd w=4u l=3.379u
xrsn11 tapn11 tapn12 vss rppd w=4u l=3.379u
xrsp12 tapp12 tapp13 vss rppd w=4u l=2.963u
xrsn12 tapn12 tapn13 vss rppd w=4u l=2.963u
xrsp13 tapp13 tapp14 vss rppd w=4u l=2.596u
xrsn13 tapn13 tapn14 vss rppd w=4u l=2.596u
xrsp14 tapp14 tapp15 vss rppd w=4u l=2.272u
xrsn14 tapn14 tapn15 vss rppd w=4u l=2.272u
xrsp15 tapp15 tapp16 vss rppd w=4u l=1.986u
xrsn15 tapn15 tapn16 vss rppd w=4u l=1.986u
xrsp16 tapp16 tapp17 vss rppd w=4u l=1.733u
xrsn16 tapn16 tapn17 vss rppd w=4u l=1.733u
xrsp17 tapp17 tapp18 vss rppd w=4u l=1.509u
xrsn17 tapn17 tapn18 vss rppd w=4u l=1.509u
xrsp18 tapp18 tapp19 vss rppd w=4u l=1.311u
xrsn18 tapn18 tapn19 vss rppd w=4u l=1.311u
xrsp19 tapp19 tapp20 vss rppd w=4u l=1.135u
xrsn19 tapn19 tapn20 vss rppd w=4u l=1.135u
xrsp20 tapp20 tapp21 vss rppd w=4u l=0.980u
xrsn20 tapn20 tapn21 vss rppd w=4u l=0.980u
xrcenter tapp21 tapn21 vss rppd w=1u l=4.819u

* force switches, Ron under R2/6 at slow_cold
xmfsp0 forcep coarse_lo tapp0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfsn0 forcen coarse_lo tapn0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfsp21 forcep coarse_hi tapp21 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmfsn21 forcen coarse_hi tapn21 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* sense switches
* 4 um: their Ron adds thermal noise at the op-amp input and a pole with its input capacitance
xmssp0 sensep coarse_lo tapp0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmssn0 sensen coarse_lo tapn0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmssp21 sensep coarse_hi tapp21 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmssn21 sensen coarse_hi tapn21 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* select inverter
xmip coarse_lo coarse_hi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmin coarse_lo coarse_hi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads, 0.2 fF/um: core nodes and force nodes about 100 um, sense about 50 um
xcwcp corep vss cparasitic c=20f
xcwcn coren vss cparasitic c=20f
xcwfp forcep vss cparasitic c=20f
xcwfn forcen vss cparasitic c=20f
xcwsp sensep vss cparasitic c=10f
xcwsn sensen vss cparasitic c=10f
xcwgp gatep vss cparasitic c=10f
xcwgn gaten vss cparasitic c=10f
xcwctrl ctrl vss cparasitic c=20f

.ends coarse_core
