* lulvga channel: coarse stage, fine stage, shared bias
.subckt lulvga_channel vdd vss inp inn outp outn coarse_hi
+ fine_sel0 fine_sel1 fine_sel2 fine_sel3 fine_sel4 fine_sel5 fine_sel6 fine_sel7 fine_sel8 fine_sel9 fine_sel10 fine_sel11 fine_sel12 fine_sel13 fine_sel14 fine_sel15 fine_sel16 fine_sel17 fine_sel18 fine_sel19 fine_sel20 fine_sel21
+ miller_low_c loop_bypass_c miller_low_f loop_bypass_f

xbias vdd vss nbias pbias bias

xcoarse vdd vss inp inn midp midn nbias pbias coarse_hi miller_low_c loop_bypass_c lulvga_stage_coarse

xfine vdd vss midp midn outp outn nbias pbias
+ fine_sel0 fine_sel1 fine_sel2 fine_sel3 fine_sel4 fine_sel5 fine_sel6 fine_sel7 fine_sel8 fine_sel9 fine_sel10 fine_sel11 fine_sel12 fine_sel13 fine_sel14 fine_sel15 fine_sel16 fine_sel17 fine_sel18 fine_sel19 fine_sel20 fine_sel21
+ miller_low_f loop_bypass_f lulvga_stage_fine

.ends lulvga_channel
