* V-I core: followers, sinks, R2 string with force and sense taps, R1, top sources
.subckt fine_core vdd vss gatep gaten sensep sensen corep coren cm ctrl nbias
+ fine_sel0 fine_sel1 fine_sel2 fine_sel3 fine_sel4 fine_sel5 fine_sel6 fine_sel7 fine_sel8 fine_sel9 fine_sel10 fine_sel11 fine_sel12 fine_sel13 fine_sel14 fine_sel15 fine_sel16 fine_sel17 fine_sel18 fine_sel19 fine_sel20 fine_sel21

* followers; the gatep follower drains into coren
* wide and short: a low Vgs leaves the op-amp's output its room, and the force node's pole
* stays well above the V-I loop's crossover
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

* top sources, about 100 uA each: follower plus offset-loop injector
xmtp corep ctrl vdd vdd sg13_lv_pmos w=112u l=1u ng=10 as=24.64p ad=21.28p ps=138.8u pd=115.8u
xmtn coren ctrl vdd vdd sg13_lv_pmos w=112u l=1u ng=10 as=24.64p ad=21.28p ps=138.8u pd=115.8u

* load R1, two 10 kohm halves
xr1p corep cm vss rppd w=1u l=38.421u
xr1n cm coren vss rppd w=1u l=38.421u

* R2 string, outer tap first; the fine string's segments
* Each step of the string's own resistance (kit rppd formula) exceeds 1 dB by what the stage takes
* back, as if 90 to 120 kohm sat across R2: 1.106 dB at the outer tap to 1.010 dB at the centre.
* From segment 5 on the width is 4 um, so the short segments stay near or above 1 um long and
* their contact ends do not set their value.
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
xmfsp0 forcep fine_sel0 tapp0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfsn0 forcen fine_sel0 tapn0 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfsp1 forcep fine_sel1 tapp1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfsn1 forcen fine_sel1 tapn1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfsp2 forcep fine_sel2 tapp2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfsn2 forcen fine_sel2 tapn2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfsp3 forcep fine_sel3 tapp3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfsn3 forcen fine_sel3 tapn3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfsp4 forcep fine_sel4 tapp4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfsn4 forcen fine_sel4 tapn4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfsp5 forcep fine_sel5 tapp5 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfsn5 forcen fine_sel5 tapn5 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfsp6 forcep fine_sel6 tapp6 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfsn6 forcen fine_sel6 tapn6 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfsp7 forcep fine_sel7 tapp7 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfsn7 forcen fine_sel7 tapn7 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfsp8 forcep fine_sel8 tapp8 vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmfsn8 forcen fine_sel8 tapn8 vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmfsp9 forcep fine_sel9 tapp9 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmfsn9 forcen fine_sel9 tapn9 vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmfsp10 forcep fine_sel10 tapp10 vss sg13_lv_nmos w=5.6u l=0.13u ng=1 as=1.904p ad=1.904p ps=11.88u pd=11.88u
xmfsn10 forcen fine_sel10 tapn10 vss sg13_lv_nmos w=5.6u l=0.13u ng=1 as=1.904p ad=1.904p ps=11.88u pd=11.88u
xmfsp11 forcep fine_sel11 tapp11 vss sg13_lv_nmos w=6.3u l=0.13u ng=2 as=2.142p ad=1.197p ps=13.96u pd=7.06u
xmfsn11 forcen fine_sel11 tapn11 vss sg13_lv_nmos w=6.3u l=0.13u ng=2 as=2.142p ad=1.197p ps=13.96u pd=7.06u
xmfsp12 forcep fine_sel12 tapp12 vss sg13_lv_nmos w=7.1u l=0.13u ng=2 as=2.414p ad=1.349p ps=15.56u pd=7.86u
xmfsn12 forcen fine_sel12 tapn12 vss sg13_lv_nmos w=7.1u l=0.13u ng=2 as=2.414p ad=1.349p ps=15.56u pd=7.86u
xmfsp13 forcep fine_sel13 tapp13 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmfsn13 forcen fine_sel13 tapn13 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmfsp14 forcep fine_sel14 tapp14 vss sg13_lv_nmos w=8.9u l=0.13u ng=2 as=3.026p ad=1.691p ps=19.16u pd=9.66u
xmfsn14 forcen fine_sel14 tapn14 vss sg13_lv_nmos w=8.9u l=0.13u ng=2 as=3.026p ad=1.691p ps=19.16u pd=9.66u
xmfsp15 forcep fine_sel15 tapp15 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmfsn15 forcen fine_sel15 tapn15 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmfsp16 forcep fine_sel16 tapp16 vss sg13_lv_nmos w=11.2u l=0.13u ng=2 as=3.808p ad=2.128p ps=23.76u pd=11.96u
xmfsn16 forcen fine_sel16 tapn16 vss sg13_lv_nmos w=11.2u l=0.13u ng=2 as=3.808p ad=2.128p ps=23.76u pd=11.96u
xmfsp17 forcep fine_sel17 tapp17 vss sg13_lv_nmos w=12.6u l=0.13u ng=3 as=3.024p ad=3.024p ps=18.24u pd=18.24u
xmfsn17 forcen fine_sel17 tapn17 vss sg13_lv_nmos w=12.6u l=0.13u ng=3 as=3.024p ad=3.024p ps=18.24u pd=18.24u
xmfsp18 forcep fine_sel18 tapp18 vss sg13_lv_nmos w=14.2u l=0.13u ng=3 as=3.408p ad=3.408p ps=20.37u pd=20.37u
xmfsn18 forcen fine_sel18 tapn18 vss sg13_lv_nmos w=14.2u l=0.13u ng=3 as=3.408p ad=3.408p ps=20.37u pd=20.37u
xmfsp19 forcep fine_sel19 tapp19 vss sg13_lv_nmos w=15.9u l=0.13u ng=3 as=3.816p ad=3.816p ps=22.64u pd=22.64u
xmfsn19 forcen fine_sel19 tapn19 vss sg13_lv_nmos w=15.9u l=0.13u ng=3 as=3.816p ad=3.816p ps=22.64u pd=22.64u
xmfsp20 forcep fine_sel20 tapp20 vss sg13_lv_nmos w=17.8u l=0.13u ng=3 as=4.272p ad=4.272p ps=25.17u pd=25.17u
xmfsn20 forcen fine_sel20 tapn20 vss sg13_lv_nmos w=17.8u l=0.13u ng=3 as=4.272p ad=4.272p ps=25.17u pd=25.17u
xmfsp21 forcep fine_sel21 tapp21 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmfsn21 forcen fine_sel21 tapn21 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* sense switches, 3 um for the V-I loop margin (pole with the op-amp input)
xmssp0 sensep fine_sel0 tapp0 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn0 sensen fine_sel0 tapn0 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp1 sensep fine_sel1 tapp1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn1 sensen fine_sel1 tapn1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp2 sensep fine_sel2 tapp2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn2 sensen fine_sel2 tapn2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp3 sensep fine_sel3 tapp3 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn3 sensen fine_sel3 tapn3 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp4 sensep fine_sel4 tapp4 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn4 sensen fine_sel4 tapn4 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp5 sensep fine_sel5 tapp5 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn5 sensen fine_sel5 tapn5 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp6 sensep fine_sel6 tapp6 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn6 sensen fine_sel6 tapn6 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp7 sensep fine_sel7 tapp7 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn7 sensen fine_sel7 tapn7 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp8 sensep fine_sel8 tapp8 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn8 sensen fine_sel8 tapn8 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp9 sensep fine_sel9 tapp9 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn9 sensen fine_sel9 tapn9 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp10 sensep fine_sel10 tapp10 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn10 sensen fine_sel10 tapn10 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp11 sensep fine_sel11 tapp11 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn11 sensen fine_sel11 tapn11 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp12 sensep fine_sel12 tapp12 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn12 sensen fine_sel12 tapn12 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp13 sensep fine_sel13 tapp13 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn13 sensen fine_sel13 tapn13 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp14 sensep fine_sel14 tapp14 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn14 sensen fine_sel14 tapn14 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp15 sensep fine_sel15 tapp15 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn15 sensen fine_sel15 tapn15 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp16 sensep fine_sel16 tapp16 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn16 sensen fine_sel16 tapn16 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp17 sensep fine_sel17 tapp17 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn17 sensen fine_sel17 tapn17 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp18 sensep fine_sel18 tapp18 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn18 sensen fine_sel18 tapn18 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp19 sensep fine_sel19 tapp19 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn19 sensen fine_sel19 tapn19 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp20 sensep fine_sel20 tapp20 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn20 sensen fine_sel20 tapn20 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssp21 sensep fine_sel21 tapp21 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmssn21 sensen fine_sel21 tapn21 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* power-up paths
* Before the sequencer selects a tap every force and sense switch is open, and the R2 string and
* both sense nodes would float. Weak keepers, about 1 Mohm at slow_cold, hold them to the force
* nodes. At a selected code they sit across the force switch and carry only I·Ron/R. A rhigh
* leaker of the same value cost the fine V-I loop 5 degrees of margin through its capacitance.
xmksp sensep vdd forcep vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmksn sensen vdd forcen vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmktp tapp0 vdd forcep vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmktn tapn0 vdd forcen vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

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

.ends fine_core
