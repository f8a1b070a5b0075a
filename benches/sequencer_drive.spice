* gain sequencer in d_cosim, its outputs buffered by kit cells
.include ../build/rtl/lulvga_sequencer_cosim.spice

.subckt sequencer_logic vdd vss clk rst_n code0 code1 code2 code3 code4 code5 a_coarse_hi
+ a_fine_sel0 a_fine_sel1 a_fine_sel2 a_fine_sel3 a_fine_sel4 a_fine_sel5 a_fine_sel6 a_fine_sel7
+ a_fine_sel8 a_fine_sel9 a_fine_sel10 a_fine_sel11 a_fine_sel12 a_fine_sel13 a_fine_sel14
+ a_fine_sel15 a_fine_sel16 a_fine_sel17 a_fine_sel18 a_fine_sel19 a_fine_sel20 a_fine_sel21
+ a_miller_low_c a_loop_bypass_c a_miller_low_f a_loop_bypass_f

* input bridges
ain [ clk rst_n code5 code4 code3 code2 code1 code0 ] [ d_clk d_rst_n d_code5 d_code4 d_code3
+ d_code2 d_code1 d_code0 ] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* logic
asequencer [ d_clk d_rst_n d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 ] [ d_coarse_hi
+ d_fine_sel21 d_fine_sel20 d_fine_sel19 d_fine_sel18 d_fine_sel17 d_fine_sel16 d_fine_sel15
+ d_fine_sel14 d_fine_sel13 d_fine_sel12 d_fine_sel11 d_fine_sel10 d_fine_sel9 d_fine_sel8
+ d_fine_sel7 d_fine_sel6 d_fine_sel5 d_fine_sel4 d_fine_sel3 d_fine_sel2 d_fine_sel1 d_fine_sel0
+ d_miller_low_c d_loop_bypass_c d_miller_low_f d_loop_bypass_f ] lulvga_sequencer_cosim

* output bridges
aout [ d_coarse_hi d_fine_sel21 d_fine_sel20 d_fine_sel19 d_fine_sel18 d_fine_sel17 d_fine_sel16
+ d_fine_sel15 d_fine_sel14 d_fine_sel13 d_fine_sel12 d_fine_sel11 d_fine_sel10 d_fine_sel9
+ d_fine_sel8 d_fine_sel7 d_fine_sel6 d_fine_sel5 d_fine_sel4 d_fine_sel3 d_fine_sel2 d_fine_sel1
+ d_fine_sel0 d_miller_low_c d_loop_bypass_c d_miller_low_f d_loop_bypass_f ] [ a_coarse_hi
+ a_fine_sel21 a_fine_sel20 a_fine_sel19 a_fine_sel18 a_fine_sel17 a_fine_sel16 a_fine_sel15
+ a_fine_sel14 a_fine_sel13 a_fine_sel12 a_fine_sel11 a_fine_sel10 a_fine_sel9 a_fine_sel8
+ a_fine_sel7 a_fine_sel6 a_fine_sel5 a_fine_sel4 a_fine_sel3 a_fine_sel2 a_fine_sel1 a_fine_sel0
+ a_miller_low_c a_loop_bypass_c a_miller_low_f a_loop_bypass_f ] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
.ends sequencer_logic

* kit buffers between the logic and the switch gates
.subckt switch_drivers vdd vss a_coarse_hi a_fine_sel0 a_fine_sel1 a_fine_sel2 a_fine_sel3
+ a_fine_sel4 a_fine_sel5 a_fine_sel6 a_fine_sel7 a_fine_sel8 a_fine_sel9 a_fine_sel10 a_fine_sel11
+ a_fine_sel12 a_fine_sel13 a_fine_sel14 a_fine_sel15 a_fine_sel16 a_fine_sel17 a_fine_sel18
+ a_fine_sel19 a_fine_sel20 a_fine_sel21 a_miller_low_c a_loop_bypass_c a_miller_low_f
+ a_loop_bypass_f coarse_hi fine_sel0 fine_sel1 fine_sel2 fine_sel3 fine_sel4 fine_sel5 fine_sel6
+ fine_sel7 fine_sel8 fine_sel9 fine_sel10 fine_sel11 fine_sel12 fine_sel13 fine_sel14 fine_sel15
+ fine_sel16 fine_sel17 fine_sel18 fine_sel19 fine_sel20 fine_sel21 miller_low_c loop_bypass_c
+ miller_low_f loop_bypass_f
xbuf_coarse_hi coarse_hi a_coarse_hi vdd vss sg13g2_buf_1
xbuf_fine_sel0 fine_sel0 a_fine_sel0 vdd vss sg13g2_buf_1
xbuf_fine_sel1 fine_sel1 a_fine_sel1 vdd vss sg13g2_buf_1
xbuf_fine_sel2 fine_sel2 a_fine_sel2 vdd vss sg13g2_buf_1
xbuf_fine_sel3 fine_sel3 a_fine_sel3 vdd vss sg13g2_buf_1
xbuf_fine_sel4 fine_sel4 a_fine_sel4 vdd vss sg13g2_buf_1
xbuf_fine_sel5 fine_sel5 a_fine_sel5 vdd vss sg13g2_buf_1
xbuf_fine_sel6 fine_sel6 a_fine_sel6 vdd vss sg13g2_buf_1
xbuf_fine_sel7 fine_sel7 a_fine_sel7 vdd vss sg13g2_buf_1
xbuf_fine_sel8 fine_sel8 a_fine_sel8 vdd vss sg13g2_buf_1
xbuf_fine_sel9 fine_sel9 a_fine_sel9 vdd vss sg13g2_buf_1
xbuf_fine_sel10 fine_sel10 a_fine_sel10 vdd vss sg13g2_buf_1
xbuf_fine_sel11 fine_sel11 a_fine_sel11 vdd vss sg13g2_buf_1
xbuf_fine_sel12 fine_sel12 a_fine_sel12 vdd vss sg13g2_buf_1
xbuf_fine_sel13 fine_sel13 a_fine_sel13 vdd vss sg13g2_buf_1
xbuf_fine_sel14 fine_sel14 a_fine_sel14 vdd vss sg13g2_buf_1
xbuf_fine_sel15 fine_sel15 a_fine_sel15 vdd vss sg13g2_buf_1
xbuf_fine_sel16 fine_sel16 a_fine_sel16 vdd vss sg13g2_buf_1
xbuf_fine_sel17 fine_sel17 a_fine_sel17 vdd vss sg13g2_buf_1
xbuf_fine_sel18 fine_sel18 a_fine_sel18 vdd vss sg13g2_buf_1
xbuf_fine_sel19 fine_sel19 a_fine_sel19 vdd vss sg13g2_buf_1
xbuf_fine_sel20 fine_sel20 a_fine_sel20 vdd vss sg13g2_buf_1
xbuf_fine_sel21 fine_sel21 a_fine_sel21 vdd vss sg13g2_buf_1
xbuf_miller_low_c miller_low_c a_miller_low_c vdd vss sg13g2_buf_1
xbuf_loop_bypass_c loop_bypass_c a_loop_bypass_c vdd vss sg13g2_buf_1
xbuf_miller_low_f miller_low_f a_miller_low_f vdd vss sg13g2_buf_1
xbuf_loop_bypass_f loop_bypass_f a_loop_bypass_f vdd vss sg13g2_buf_1
.ends switch_drivers

.subckt sequencer_drive vdd vss clk rst_n code0 code1 code2 code3 code4 code5 coarse_hi fine_sel0
+ fine_sel1 fine_sel2 fine_sel3 fine_sel4 fine_sel5 fine_sel6 fine_sel7 fine_sel8 fine_sel9
+ fine_sel10 fine_sel11 fine_sel12 fine_sel13 fine_sel14 fine_sel15 fine_sel16 fine_sel17 fine_sel18
+ fine_sel19 fine_sel20 fine_sel21 miller_low_c loop_bypass_c miller_low_f loop_bypass_f
xlogic vdd vss clk rst_n code0 code1 code2 code3 code4 code5 a_coarse_hi a_fine_sel0 a_fine_sel1
+ a_fine_sel2 a_fine_sel3 a_fine_sel4 a_fine_sel5 a_fine_sel6 a_fine_sel7 a_fine_sel8 a_fine_sel9
+ a_fine_sel10 a_fine_sel11 a_fine_sel12 a_fine_sel13 a_fine_sel14 a_fine_sel15 a_fine_sel16
+ a_fine_sel17 a_fine_sel18 a_fine_sel19 a_fine_sel20 a_fine_sel21 a_miller_low_c a_loop_bypass_c
+ a_miller_low_f a_loop_bypass_f sequencer_logic
xdrivers vdd vss a_coarse_hi a_fine_sel0 a_fine_sel1 a_fine_sel2 a_fine_sel3 a_fine_sel4 a_fine_sel5
+ a_fine_sel6 a_fine_sel7 a_fine_sel8 a_fine_sel9 a_fine_sel10 a_fine_sel11 a_fine_sel12
+ a_fine_sel13 a_fine_sel14 a_fine_sel15 a_fine_sel16 a_fine_sel17 a_fine_sel18 a_fine_sel19
+ a_fine_sel20 a_fine_sel21 a_miller_low_c a_loop_bypass_c a_miller_low_f a_loop_bypass_f coarse_hi
+ fine_sel0 fine_sel1 fine_sel2 fine_sel3 fine_sel4 fine_sel5 fine_sel6 fine_sel7 fine_sel8
+ fine_sel9 fine_sel10 fine_sel11 fine_sel12 fine_sel13 fine_sel14 fine_sel15 fine_sel16 fine_sel17
+ fine_sel18 fine_sel19 fine_sel20 fine_sel21 miller_low_c loop_bypass_c miller_low_f loop_bypass_f
+ switch_drivers
.ends sequencer_drive
