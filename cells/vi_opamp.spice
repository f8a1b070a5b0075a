* V-I op-amp: pmos pair, common-source output, Miller compensation
.subckt vi_opamp vdd vss inp inn out nbias pbias

* local pmos level, 10 uA in a wide diode for low Vdsat
xmn0 plow nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp0 plow plow vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* tail, 80 uA for the pair's gm (input noise)
xmp1 tail plow vdd vdd sg13_lv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* input pair, well tied to the tail
xmp2 first inp tail tail sg13_lv_pmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xmp3 mirror inn tail tail sg13_lv_pmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* mirror load
* W/L stays at 8 because the pair keeps only about 0.15 V of Vsd margin at fast_hot; the
* larger area cuts the load's flicker noise, which still counts at 1 MHz
xmn1 mirror mirror vss vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmn2 first mirror vss vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* output stage, 150 uA, its pole clear of the V-I loop crossover at fast_hot
xmn3 out first vss vss sg13_lv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xmp4 out plow vdd vdd sg13_lv_pmos w=150u l=1u ng=15 as=30p ad=30p ps=166u pd=166u

* compensation, 0.54 pF for the doubled pair gm
xrz first zero vss rppd w=1u l=9.2u
xcc zero out cap_cmim w=19u l=19u

* wire loads, 0.2 fF/um over the estimated route
xcpf first vss cparasitic c=7f
xcpo out vss cparasitic c=14f

.ends vi_opamp
