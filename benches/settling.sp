lulvga settling: the channel, its sequencer and drivers, one netlist for every run of the bench
.include $ROOT/cells/lulvga_stage_coarse.spice
.include $ROOT/cells/lulvga_stage_fine.spice
.include $ROOT/cells/lulvga_channel.spice
.include $ROOT/benches/sequencer_drive.spice

* The runs of the settling bench (operating points, loop settling, steps) all use this netlist,
* so that each mismatch sample draws the same devices in every run. A run sets these
* parameters and adds its own analysis:
*   first, second  gain code before and after the step
*   step           time of the code change, on a falling clock edge
*   handover       switches held at the first code from static levels until then; the
*                  sequencer has run its reset sequence by 9 us
*   presettle      sense resistors bypassed from 0 to this time (0: not at all)
*   offset         differential input offset
.param bit0_first={floor(first/1) - 2*floor(first/2)} bit0_second={floor(second/1) - 2*floor(second/2)}
.param bit1_first={floor(first/2) - 2*floor(first/4)} bit1_second={floor(second/2) - 2*floor(second/4)}
.param bit2_first={floor(first/4) - 2*floor(first/8)} bit2_second={floor(second/4) - 2*floor(second/8)}
.param bit3_first={floor(first/8) - 2*floor(first/16)} bit3_second={floor(second/8) - 2*floor(second/16)}
.param bit4_first={floor(first/16) - 2*floor(first/32)} bit4_second={floor(second/16) - 2*floor(second/32)}
.param bit5_first={floor(first/32) - 2*floor(first/64)} bit5_second={floor(second/32) - 2*floor(second/64)}

vdd vdd 0 {vdd}

* channel first, so that its mismatch draws come before any other instance's
xchannel vdd 0 inp inn outp outn coarse_hi fine_sel0 fine_sel1 fine_sel2 fine_sel3 fine_sel4
+ fine_sel5 fine_sel6 fine_sel7 fine_sel8 fine_sel9 fine_sel10 fine_sel11 fine_sel12 fine_sel13
+ fine_sel14 fine_sel15 fine_sel16 fine_sel17 fine_sel18 fine_sel19 fine_sel20 fine_sel21
+ miller_low_c loop_bypass_c miller_low_f loop_bypass_f lulvga_channel

* differential load
cload outp outn 1p

* input offset, 1 kohm per side
vsp sp 0 {0.29 + offset/2}
vsn sn 0 {0.29 - offset/2}
rsp sp inp 1k
rsn sn inn 1k

* reset, real edges; the bench adds vclock, the 20 MHz clock running only while the sequencer
* has work (lulvga/bench_clock.py)
vreset rst_n 0 pwl(0 0 100n 0 101n {vdd})

* gain code
vcode0 code0 0 pwl(0 {vdd*bit0_first} {step} {vdd*bit0_first} {step+1n} {vdd*bit0_second})
vcode1 code1 0 pwl(0 {vdd*bit1_first} {step} {vdd*bit1_first} {step+1n} {vdd*bit1_second})
vcode2 code2 0 pwl(0 {vdd*bit2_first} {step} {vdd*bit2_first} {step+1n} {vdd*bit2_second})
vcode3 code3 0 pwl(0 {vdd*bit3_first} {step} {vdd*bit3_first} {step+1n} {vdd*bit3_second})
vcode4 code4 0 pwl(0 {vdd*bit4_first} {step} {vdd*bit4_first} {step+1n} {vdd*bit4_second})
vcode5 code5 0 pwl(0 {vdd*bit5_first} {step} {vdd*bit5_first} {step+1n} {vdd*bit5_second})

* sequencer in d_cosim
xlogic vdd 0 clk rst_n code0 code1 code2 code3 code4 code5 a_coarse_hi a_fine_sel0 a_fine_sel1
+ a_fine_sel2 a_fine_sel3 a_fine_sel4 a_fine_sel5 a_fine_sel6 a_fine_sel7 a_fine_sel8
+ a_fine_sel9 a_fine_sel10 a_fine_sel11 a_fine_sel12 a_fine_sel13 a_fine_sel14 a_fine_sel15
+ a_fine_sel16 a_fine_sel17 a_fine_sel18 a_fine_sel19 a_fine_sel20 a_fine_sel21 a_miller_low_c
+ a_loop_bypass_c a_miller_low_f a_loop_bypass_f sequencer_logic

* static switch levels at the first code
.subckt static_levels coarse_hi
+ fine_sel0 fine_sel1 fine_sel2 fine_sel3 fine_sel4 fine_sel5 fine_sel6 fine_sel7 fine_sel8
+ fine_sel9 fine_sel10 fine_sel11 fine_sel12 fine_sel13 fine_sel14 fine_sel15 fine_sel16
+ fine_sel17 fine_sel18 fine_sel19 fine_sel20 fine_sel21 miller_low_c loop_bypass_c miller_low_f
+ loop_bypass_f params: code=0
.include $ROOT/benches/switch_levels.spice
.ends static_levels
xfirst first_coarse_hi first_fine_sel0 first_fine_sel1 first_fine_sel2 first_fine_sel3
+ first_fine_sel4 first_fine_sel5 first_fine_sel6 first_fine_sel7 first_fine_sel8
+ first_fine_sel9 first_fine_sel10 first_fine_sel11 first_fine_sel12 first_fine_sel13
+ first_fine_sel14 first_fine_sel15 first_fine_sel16 first_fine_sel17 first_fine_sel18
+ first_fine_sel19 first_fine_sel20 first_fine_sel21 first_miller_low_c first_loop_bypass_c
+ first_miller_low_f first_loop_bypass_f
+ static_levels code={first}

* switch inputs: static until handover, then the sequencer's
bselect_coarse_hi h_coarse_hi 0 v = time < {handover} ? v(first_coarse_hi) : v(a_coarse_hi)
bselect_fine_sel0 h_fine_sel0 0 v = time < {handover} ? v(first_fine_sel0) : v(a_fine_sel0)
bselect_fine_sel1 h_fine_sel1 0 v = time < {handover} ? v(first_fine_sel1) : v(a_fine_sel1)
bselect_fine_sel2 h_fine_sel2 0 v = time < {handover} ? v(first_fine_sel2) : v(a_fine_sel2)
bselect_fine_sel3 h_fine_sel3 0 v = time < {handover} ? v(first_fine_sel3) : v(a_fine_sel3)
bselect_fine_sel4 h_fine_sel4 0 v = time < {handover} ? v(first_fine_sel4) : v(a_fine_sel4)
bselect_fine_sel5 h_fine_sel5 0 v = time < {handover} ? v(first_fine_sel5) : v(a_fine_sel5)
bselect_fine_sel6 h_fine_sel6 0 v = time < {handover} ? v(first_fine_sel6) : v(a_fine_sel6)
bselect_fine_sel7 h_fine_sel7 0 v = time < {handover} ? v(first_fine_sel7) : v(a_fine_sel7)
bselect_fine_sel8 h_fine_sel8 0 v = time < {handover} ? v(first_fine_sel8) : v(a_fine_sel8)
bselect_fine_sel9 h_fine_sel9 0 v = time < {handover} ? v(first_fine_sel9) : v(a_fine_sel9)
bselect_fine_sel10 h_fine_sel10 0 v = time < {handover} ? v(first_fine_sel10) : v(a_fine_sel10)
bselect_fine_sel11 h_fine_sel11 0 v = time < {handover} ? v(first_fine_sel11) : v(a_fine_sel11)
bselect_fine_sel12 h_fine_sel12 0 v = time < {handover} ? v(first_fine_sel12) : v(a_fine_sel12)
bselect_fine_sel13 h_fine_sel13 0 v = time < {handover} ? v(first_fine_sel13) : v(a_fine_sel13)
bselect_fine_sel14 h_fine_sel14 0 v = time < {handover} ? v(first_fine_sel14) : v(a_fine_sel14)
bselect_fine_sel15 h_fine_sel15 0 v = time < {handover} ? v(first_fine_sel15) : v(a_fine_sel15)
bselect_fine_sel16 h_fine_sel16 0 v = time < {handover} ? v(first_fine_sel16) : v(a_fine_sel16)
bselect_fine_sel17 h_fine_sel17 0 v = time < {handover} ? v(first_fine_sel17) : v(a_fine_sel17)
bselect_fine_sel18 h_fine_sel18 0 v = time < {handover} ? v(first_fine_sel18) : v(a_fine_sel18)
bselect_fine_sel19 h_fine_sel19 0 v = time < {handover} ? v(first_fine_sel19) : v(a_fine_sel19)
bselect_fine_sel20 h_fine_sel20 0 v = time < {handover} ? v(first_fine_sel20) : v(a_fine_sel20)
bselect_fine_sel21 h_fine_sel21 0 v = time < {handover} ? v(first_fine_sel21) : v(a_fine_sel21)
bselect_miller_low_c h_miller_low_c 0 v = time < {handover} ? v(first_miller_low_c) : v(a_miller_low_c)
bselect_miller_low_f h_miller_low_f 0 v = time < {handover} ? v(first_miller_low_f) : v(a_miller_low_f)
* The presettle bypass opens with a 2 ns edge; a zero-time edge stopped ngspice at slow_cold.
bselect_loop_bypass_c h_loop_bypass_c 0 v = time < {handover}
+ ? max(v(first_loop_bypass_c), {vdd}*max(0, min(1, ({presettle} - time)/2n))) : v(a_loop_bypass_c)
bselect_loop_bypass_f h_loop_bypass_f 0 v = time < {handover}
+ ? max(v(first_loop_bypass_f), {vdd}*max(0, min(1, ({presettle} - time)/2n))) : v(a_loop_bypass_f)

* kit buffers to the switch gates
xdrivers vdd 0 h_coarse_hi h_fine_sel0 h_fine_sel1 h_fine_sel2 h_fine_sel3 h_fine_sel4
+ h_fine_sel5 h_fine_sel6 h_fine_sel7 h_fine_sel8 h_fine_sel9 h_fine_sel10 h_fine_sel11
+ h_fine_sel12 h_fine_sel13 h_fine_sel14 h_fine_sel15 h_fine_sel16 h_fine_sel17 h_fine_sel18
+ h_fine_sel19 h_fine_sel20 h_fine_sel21 h_miller_low_c h_loop_bypass_c h_miller_low_f h_loop_bypass_f
+ coarse_hi fine_sel0
+ fine_sel1 fine_sel2 fine_sel3 fine_sel4 fine_sel5 fine_sel6 fine_sel7 fine_sel8 fine_sel9
+ fine_sel10 fine_sel11 fine_sel12 fine_sel13 fine_sel14 fine_sel15 fine_sel16 fine_sel17
+ fine_sel18 fine_sel19 fine_sel20 fine_sel21 miller_low_c loop_bypass_c miller_low_f loop_bypass_f
+ switch_drivers
