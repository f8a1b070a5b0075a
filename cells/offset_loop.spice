* offset loop: Miller-multiplied cmim, folded injection pair
.subckt offset_loop vdd vss outp outn corep coren nbias pbias miller_low loop_bypass

* gain switch drive
XMinvp high miller_low vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinvn high miller_low vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* low-Vov PMOS level, 1 uA/sq
XMref plow nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdiode plow plow vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* low-Vov NMOS level, 1.5 uA/sq
XMnref nlow pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMndiode nlow nlow vss vss sg13_lv_nmos w=13.2u l=2u ng=1 as=4.488p ad=4.488p ps=27.08u pd=27.08u

* common-gate bias, fold node at 10 uA x 19 kohm
* 0.23 V typical keeps the return sinks 50 mV past their vdss at slow_cold with 20 mV of input
* offset; the bias current·R and the sinks' Vdsat both scale as 1/(mobility·R), so the gap holds
XMcgref cgate plow vdd vdd sg13_lv_pmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMcgdiode cgate cgate foldref vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRfold foldref vss vss rppd w=1u l=74u

* sense resistors, 16 x 150 kohm
* R·(Cx + C1·(1+A))/(1+L0) puts each stage's corner near 5 kHz
XRsp1 outp sp1 vss rhigh w=1u l=101u
XRsp2 sp1 sp2 vss rhigh w=1u l=101u
XRsp3 sp2 sp3 vss rhigh w=1u l=101u
XRsp4 sp3 sp4 vss rhigh w=1u l=101u
XRsp5 sp4 sp5 vss rhigh w=1u l=101u
XRsp6 sp5 sp6 vss rhigh w=1u l=101u
XRsp7 sp6 sp7 vss rhigh w=1u l=101u
XRsp8 sp7 sp8 vss rhigh w=1u l=101u
XRsp9 sp8 sp9 vss rhigh w=1u l=101u
XRsp10 sp9 sp10 vss rhigh w=1u l=101u
XRsp11 sp10 sp11 vss rhigh w=1u l=101u
XRsp12 sp11 sp12 vss rhigh w=1u l=101u
XRsp13 sp12 sp13 vss rhigh w=1u l=101u
XRsp14 sp13 sp14 vss rhigh w=1u l=101u
XRsp15 sp14 sp15 vss rhigh w=1u l=101u
XRsp16 sp15 xp vss rhigh w=1u l=101u
XRsn1 outn sn1 vss rhigh w=1u l=101u
XRsn2 sn1 sn2 vss rhigh w=1u l=101u
XRsn3 sn2 sn3 vss rhigh w=1u l=101u
XRsn4 sn3 sn4 vss rhigh w=1u l=101u
XRsn5 sn4 sn5 vss rhigh w=1u l=101u
XRsn6 sn5 sn6 vss rhigh w=1u l=101u
XRsn7 sn6 sn7 vss rhigh w=1u l=101u
XRsn8 sn7 sn8 vss rhigh w=1u l=101u
XRsn9 sn8 sn9 vss rhigh w=1u l=101u
XRsn10 sn9 sn10 vss rhigh w=1u l=101u
XRsn11 sn10 sn11 vss rhigh w=1u l=101u
XRsn12 sn11 sn12 vss rhigh w=1u l=101u
XRsn13 sn12 sn13 vss rhigh w=1u l=101u
XRsn14 sn13 sn14 vss rhigh w=1u l=101u
XRsn15 sn14 sn15 vss rhigh w=1u l=101u
XRsn16 sn15 xn vss rhigh w=1u l=101u

* bypass drive
XMbinvp open loop_bypass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbinvn open loop_bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bypass, R/240 with the switch
* The restore's bypass term R_byp·C/(1+L0) is 0.24 us at slow_cold; the switch is 0.65 kohm of it.
XMbypp outp loop_bypass bypp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMbypn outn loop_bypass bypn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* half-size dummies in antiphase take back the switch's charge
XMdumbp bypp open bypp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdumbn bypn open bypn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRbypp bypp xp vss rhigh w=1u l=6.5u
XRbypn bypn xn vss rhigh w=1u l=6.5u

* X load, 4 pF
* C1/(C1+Cx) of about 0.4 lets the Miller amplifiers run a faster first stage at the same
* crossover, and X's common mode keeps a positive capacitance
XCxp xp vss cap_cmim w=51.6u l=51.6u
XCxn xn vss cap_cmim w=51.6u l=51.6u

* Miller capacitors, cross-coupled, 5 pF
XC1p xp yn cap_cmim w=57.7u l=57.7u
XC1n xn yp cap_cmim w=57.7u l=57.7u

* Miller amplifiers
Xampp vdd vss xp invp yp nbias pbias miller_amp
Xampn vdd vss xn invn yn nbias pbias miller_amp

* feedback, gain 1 + 2Rf/(2Rg + Ron) = 70
* Rf of 50 kohm lifts Y by the level sink's 6 uA; the gain switch's 0.14 kohm Ron is a ninth of 2Rg
* Cf 3 pF: Cf/(Cf+Cinv) stays above C1/(C1+Cx), so X common mode sees positive capacitance
XRfp1 yp fp vss rppd w=1u l=96u
XRfp2 fp invp vss rppd w=1u l=96u
XRfn1 yn fn vss rppd w=1u l=96u
XRfn2 fn invn vss rppd w=1u l=96u
XCfp yp invp cap_cmim w=44.7u l=44.7u
XCfn yn invn cap_cmim w=44.7u l=44.7u
XRgp invp gainp vss rppd w=2u l=4.8u
XRgn invn gainn vss rppd w=2u l=4.8u
XMgain gainp high gainn vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* low gain: 1 Mohm across the open switch
XRlow1 gainp lw1 vss rhigh w=1u l=84.3u
XRlow2 lw1 lw2 vss rhigh w=1u l=84.3u
XRlow3 lw2 lw3 vss rhigh w=1u l=84.3u
XRlow4 lw3 lw4 vss rhigh w=1u l=84.3u
XRlow5 lw4 lw5 vss rhigh w=1u l=84.3u
XRlow6 lw5 lw6 vss rhigh w=1u l=84.3u
XRlow7 lw6 lw7 vss rhigh w=1u l=84.3u
XRlow8 lw7 gainn vss rhigh w=1u l=84.3u

* Miller output level, centred on the supply
* A matched sink on each inverting input draws Isink through Rf, so Y rests at X + Isink·Rf.
* Isink = (vdd - Vlift)/(2·Rrep) with Rrep = 1.57·Rf of the same rppd, so Y - X = 0.32·(vdd - Vlift).
* X stays near 0.29 V and Vlift near 0.25 V, so Y follows vdd/2 over the corners. Open loop: a
* common-mode loop through these sinks fought the amplifiers' own feedback and latched (see the
* design notes).
XRrep vdd lift vss rppd w=0.5u l=151u
* 12.6 uA at 1.3 uA/sq, near weak inversion: a low Vlift that moves little
XMlift lift lift vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* half the diode, 6.3 uA each
XMsinkp invp lift vss vss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMsinkn invn lift vss vss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* injection pair, 500 uA tail, wells tied to the tail
* near weak inversion (gm/Id about 14): Gm 3.5 mS, so L0 = Gm·R1·Abuf is about 25
XMtail tail plow vdd vdd sg13_lv_pmos w=450u l=1u ng=45 as=87p ad=87p ps=477.4u pd=477.4u
XMgmp foldp xp tail tail sg13_lv_pmos w=560u l=0.5u ng=20 as=114.8p ad=106.4p ps=624.2u pd=567.6u
XMgmn foldn xn tail tail sg13_lv_pmos w=560u l=0.5u ng=20 as=114.8p ad=106.4p ps=624.2u pd=567.6u

* return sinks, half the tail and the injector's current, l=2u for a low Vdsat
XMretp foldp nlow vss vss sg13_lv_nmos w=422.4u l=2u ng=32 as=84.22p ad=80.26p ps=461.6u pd=434.6u
XMretn foldn nlow vss vss sg13_lv_nmos w=422.4u l=2u ng=32 as=84.22p ad=80.26p ps=461.6u pd=434.6u

* common-gate injectors, about 60 uA each
* At 3 uA/um their vdss stays under their vds at the fast_hot signal trough; the 20 mV
* correction needs about 16 uA.
XMcgp corep cgate foldp vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMcgn coren cgate foldn vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

.ends offset_loop
