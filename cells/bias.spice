* beta-multiplier bias with start-up
.subckt bias vdd vss nbias pbias

* pmos mirror, pbias diode
xmp1 pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp2 nbias pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* unit diode and 4x device
xmn1 nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2 pbias nbias degen vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xrbias degen vss vss rppd w=1u l=50u

* leaker, 0.55 uA at typical
* Without it ngspice's gmin and source stepping must cross the start-up's switch-over, and at
* slow_cold most operating points of the channel failed there. The leaker keeps the pbias diode
* conducting along the whole stepping path; xrbias is 4 um longer so the current stays as before.
xrleak pbias vss vss rhigh w=1u l=674u

* start-up
* The weak pull-up keeps kick high while nbias is dead, and mn3 then drives current
* from pbias into nbias. Once nbias is up, mn4 holds kick near ground.
xmp3 kick vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn4 kick nbias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmn3 pbias kick nbias vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads, 0.2 fF/um over about 100 um per net
xcpn nbias vss cparasitic c=20f
xcpp pbias vss cparasitic c=20f

.ends bias
