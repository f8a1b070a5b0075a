lulvga power-up from a dead supply, sequencer reset running
.include $ROOT/cells/lulvga_stage_coarse.spice
.include $ROOT/cells/lulvga_stage_fine.spice
.include $ROOT/cells/lulvga_channel.spice
.include $ROOT/benches/sequencer_drive.spice
.include sg13g2_stdcell.spice

* Every node starts at zero (uic). The supply and the input common mode ramp in 1 us, reset
* releases at 2 us and the sequencer runs its reset sequence at code 0, then the code steps to
* 42 at 25 us. A healthy channel ends with its Miller outputs inside their linear range and
* its output offset within the residual-offset limit at both codes.
* the transient stops at 60 us
.param ramp=1u release=2u step=25u

vdd vdd 0 pwl(0 0 {ramp} {vdd})

* 20 MHz clock while the sequencer has work, reset held through the ramp
.include $ROOT/benches/power_up_clock.spice
vreset rst_n 0 pwl(0 0 {release} 0 {release+1n} {vdd})

* code 0, then 42 (101010)
vcode0 code0 0 0
vcode1 code1 0 pwl(0 0 {step} 0 {step+1n} {vdd})
vcode2 code2 0 0
vcode3 code3 0 pwl(0 0 {step} 0 {step+1n} {vdd})
vcode4 code4 0 0
vcode5 code5 0 pwl(0 0 {step} 0 {step+1n} {vdd})

* inputs shorted, common mode rising with the supply, 1 kohm per side
vinput source 0 pwl(0 0 {ramp} 0.29)
rsp source inp 1k
rsn source inn 1k

xsequencer vdd 0 clk rst_n code0 code1 code2 code3 code4 code5 coarse_hi fine_sel0 fine_sel1
+ fine_sel2 fine_sel3 fine_sel4 fine_sel5 fine_sel6 fine_sel7 fine_sel8 fine_sel9 fine_sel10
+ fine_sel11 fine_sel12 fine_sel13 fine_sel14 fine_sel15 fine_sel16 fine_sel17 fine_sel18
+ fine_sel19 fine_sel20 fine_sel21 miller_low_c loop_bypass_c miller_low_f loop_bypass_f sequencer_drive

xchannel vdd 0 inp inn outp outn coarse_hi fine_sel0 fine_sel1 fine_sel2 fine_sel3 fine_sel4
+ fine_sel5 fine_sel6 fine_sel7 fine_sel8 fine_sel9 fine_sel10 fine_sel11 fine_sel12 fine_sel13
+ fine_sel14 fine_sel15 fine_sel16 fine_sel17 fine_sel18 fine_sel19 fine_sel20 fine_sel21
+ miller_low_c loop_bypass_c miller_low_f loop_bypass_f lulvga_channel
cload outp outn 1p

.control
save outp outn vdd miller_low_c loop_bypass_c miller_low_f loop_bypass_f
+ xchannel.xcoarse.xloop.yp xchannel.xcoarse.xloop.yn xchannel.xfine.xloop.yp xchannel.xfine.xloop.yn
tran 20n 60u 0 20n uic
let offset = v(outp) - v(outn)
let coarse_high = max(v(xchannel.xcoarse.xloop.yp), v(xchannel.xcoarse.xloop.yn))
let coarse_low = min(v(xchannel.xcoarse.xloop.yp), v(xchannel.xcoarse.xloop.yn))
let fine_high = max(v(xchannel.xfine.xloop.yp), v(xchannel.xfine.xloop.yn))
let fine_low = min(v(xchannel.xfine.xloop.yp), v(xchannel.xfine.xloop.yn))

* end of each code
meas tran offset_code0 find offset at=24.9u
meas tran offset_code42 find offset at=59.99u
meas tran offset_code42_before find offset at=58u
meas tran coarse_yp_code0 find v(xchannel.xcoarse.xloop.yp) at=24.9u
meas tran coarse_yn_code0 find v(xchannel.xcoarse.xloop.yn) at=24.9u
meas tran fine_yp_code0 find v(xchannel.xfine.xloop.yp) at=24.9u
meas tran fine_yn_code0 find v(xchannel.xfine.xloop.yn) at=24.9u
meas tran coarse_yp_code42 find v(xchannel.xcoarse.xloop.yp) at=59.99u
meas tran coarse_yn_code42 find v(xchannel.xcoarse.xloop.yn) at=59.99u
meas tran fine_yp_code42 find v(xchannel.xfine.xloop.yp) at=59.99u
meas tran fine_yn_code42 find v(xchannel.xfine.xloop.yn) at=59.99u
meas tran supply find v(vdd) at=59.99u

* room to the nearer rail
let lowest = min(min(min(coarse_yp_code0, coarse_yn_code0), min(fine_yp_code0, fine_yn_code0)), min(min(coarse_yp_code42, coarse_yn_code42), min(fine_yp_code42, fine_yn_code42)))
let highest = max(max(max(coarse_yp_code0, coarse_yn_code0), max(fine_yp_code0, fine_yn_code0)), max(max(coarse_yp_code42, coarse_yn_code42), max(fine_yp_code42, fine_yn_code42)))
let room = min(lowest, supply - highest)
let offset0 = abs(offset_code0) * 1e3
let offset42 = abs(offset_code42) * 1e3
let offset_worst = max(offset0, offset42)
let drift = (offset_code42 - offset_code42_before) * 1e3
echo "miller_lowest_v = $&lowest"
echo "miller_highest_v = $&highest"
echo "miller_room_v = $&room"
echo "offset_code0_mv = $&offset0"
echo "offset_code42_mv = $&offset42"
echo "drift_last_2us_mv = $&drift"
echo "offset_mv = $&offset_worst"
wrdata power_up.dat offset vdd miller_low_c loop_bypass_c miller_low_f loop_bypass_f xchannel.xcoarse.xloop.yp xchannel.xcoarse.xloop.yn xchannel.xfine.xloop.yp xchannel.xfine.xloop.yn
.endc
.end
