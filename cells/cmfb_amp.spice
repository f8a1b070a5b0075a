* core common-mode amplifier, five transistors, with its reference
.subckt cmfb_amp vdd vss cm ctrl nbias pbias

* reference: ref sits a buffer-replica Vgs above target, and target is a share
* of vdd less that Vgs plus a share of an nmos Vgs, which stays near flat over corners
xra vdd ref vss rhigh w=0.5u l=111.51u
xmn0 ref ref target vss sg13_lv_nmos w=0.65u l=0.5u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u
xrb target vss vss rhigh w=0.5u l=29.32u
xrc vgs target vss rhigh w=0.5u l=13.42u
xmp0 vgs pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1 vgs vgs vss vss sg13_lv_nmos w=0.65u l=0.5u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u

* tail, 20 uA, from a level of its own
* At W/L 2 off nbias the tail's vdss passed its vds at fast_hot; W/L 8 at the same current
* halves its overdrive, and its diode runs at the same density.
xmp3 taillevel pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn5 taillevel taillevel vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmn2 tail taillevel vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* pair
xmn3 diode cm tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn4 ctrl ref tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* mirror, same density as the top sources
xmp1 diode diode vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmp2 ctrl diode vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* Miller compensation around the top sources; R1's halves act as its zero resistor
xcc cm ctrl cap_cmim w=30u l=30u

* wire loads, 0.2 fF/um
xcpr ref vss cparasitic c=5f
xcpd diode vss cparasitic c=5f

.ends cmfb_amp
