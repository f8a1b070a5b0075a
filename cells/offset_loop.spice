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

* common-gate bias, fold node at 10 uA x 15.6 kohm
* 0.20 V typical: above the return sinks' 0.14 V Vdsat, below the Gm pair's 0.45 V Vsd bound;
* both the bias current·R and the sinks' Vdsat scale as 1/(mobility·R), so the gap holds
XMcgref cgate plow vdd vdd sg13_lv_pmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMcgdiode cgate cgate foldref vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRfold foldref vss vss rppd w=1u l=60u

* sense resistors, 8 x 125 kohm
XRsp1 outp sp1 vss rhigh w=1u l=84.3u
XRsp2 sp1 sp2 vss rhigh w=1u l=84.3u
XRsp3 sp2 sp3 vss rhigh w=1u l=84.3u
XRsp4 sp3 sp4 vss rhigh w=1u l=84.3u
XRsp5 sp4 sp5 vss rhigh w=1u l=84.3u
XRsp6 sp5 sp6 vss rhigh w=1u l=84.3u
XRsp7 sp6 sp7 vss rhigh w=1u l=84.3u
XRsp8 sp7 xp vss rhigh w=1u l=84.3u
XRsn1 outn sn1 vss rhigh w=1u l=84.3u
XRsn2 sn1 sn2 vss rhigh w=1u l=84.3u
XRsn3 sn2 sn3 vss rhigh w=1u l=84.3u
XRsn4 sn3 sn4 vss rhigh w=1u l=84.3u
XRsn5 sn4 sn5 vss rhigh w=1u l=84.3u
XRsn6 sn5 sn6 vss rhigh w=1u l=84.3u
XRsn7 sn6 sn7 vss rhigh w=1u l=84.3u
XRsn8 sn7 xn vss rhigh w=1u l=84.3u

* bypass, R/50
XMbypp outp loop_bypass bypp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbypn outn loop_bypass bypn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRbypp bypp xp vss rhigh w=1u l=10.2u
XRbypn bypn xn vss rhigh w=1u l=10.2u

* X common-mode load, keeps X's net common-mode capacitance positive
XCxp xp vss cap_cmim w=25.8u l=25.8u
XCxn xn vss cap_cmim w=25.8u l=25.8u

* Miller capacitors, cross-coupled
XC1p xp yn cap_cmim w=57.7u l=57.7u
XC1n xn yp cap_cmim w=57.7u l=57.7u

* Miller amplifiers
Xampp vdd vss xp invp yp nbias pbias miller_amp
Xampn vdd vss xn invn yn nbias pbias miller_amp

* feedback, gain 1 + 2Rf/Rg
* Cf 3 pF: Cf/(Cf+Cinv) stays above C1/(C1+Cx), so X common mode sees positive capacitance
XRfp1 yp fp vss rppd w=1u l=96u
XRfp2 fp invp vss rppd w=1u l=96u
XRfn1 yn fn vss rppd w=1u l=96u
XRfn2 fn invn vss rppd w=1u l=96u
XCfp yp invp cap_cmim w=44.7u l=44.7u
XCfn yn invn cap_cmim w=44.7u l=44.7u
XRgp invp gainp vss rppd w=2u l=3.6u
XRgn invn gainn vss rppd w=2u l=3.6u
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

* injection pair, 225 uA, wells tied to the tail
XMtail tail plow vdd vdd sg13_lv_pmos w=200u l=1u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XMgmp foldp xp tail tail sg13_lv_pmos w=250u l=0.5u ng=10 as=55p ad=47.5p ps=304.4u pd=253.8u
XMgmn foldn xn tail tail sg13_lv_pmos w=250u l=0.5u ng=10 as=55p ad=47.5p ps=304.4u pd=253.8u

* return sinks, 215 uA each, l=2u for a low Vdsat
XMretp foldp nlow vss vss sg13_lv_nmos w=277.2u l=2u ng=21 as=54.65p ad=54.65p ps=298.7u pd=298.7u
XMretn foldn nlow vss vss sg13_lv_nmos w=277.2u l=2u ng=21 as=54.65p ad=54.65p ps=298.7u pd=298.7u

* common-gate injectors, 100 uA each
XMcgp corep cgate foldp vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMcgn coren cgate foldn vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

.ends offset_loop
