* leaf cells of the levels cases

.subckt bias vdd vss nbias pbias
xmp1 pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xmn1 nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=1
* keeper
xmp3 kick vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1
xcpn nbias vss cparasitic c=20f
.ends bias

.subckt toy_stage vdd vss inp inn outp outn nbias pbias select low
xmtail tail pbias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
xmin first inp tail tail sg13_lv_pmos w=80u l=0.5u ng=8
* two fingers, the second with drain and source swapped
xmload first nbias vss vss sg13_lv_nmos w=8u l=1u ng=1
xmload2 vss nbias first vss sg13_lv_nmos w=8u l=1u ng=1
* switch on a control port
xmsw outp select first vss sg13_lv_nmos w=4u l=0.13u ng=1
* inverter, drain and source swapped as an extraction may write them
xminvp vdd low high vdd sg13_lv_pmos w=1u l=0.13u ng=1
xminvn vss low high vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* switch on the inverter's output
xmgain yp high yn vss sg13_lv_nmos
+ w=40u l=0.13u ng=8
* dummy
xmdummy tail tail tail tail sg13_lv_pmos w=10u l=1u ng=1
xr1 first outp vss rppd w=1u l=10u
xc1 outp vss cap_cmim w=10u l=10u
.ends toy_stage
