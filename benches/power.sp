lulvga supply power with the switch drivers, from a transient
.include $ROOT/cells/lulvga_stage_coarse.spice
.include $ROOT/cells/lulvga_stage_fine.spice
.include $ROOT/cells/lulvga_channel.spice
.include $ROOT/benches/sequencer_drive.spice
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* 20 MHz clock, reset, code 42 held
vclock clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vreset rst_n 0 pwl(0 0 100n 0 101n {vdd})
vcode0 code0 0 0
vcode1 code1 0 {vdd}
vcode2 code2 0 0
vcode3 code3 0 {vdd}
vcode4 code4 0 0
vcode5 code5 0 {vdd}

* 0.4 Vppd out at 2 MHz, 1 kohm per side
vsp sp 0 dc 0.29 sin(0.29 {0.1/pow(10, 42/20)} 2meg)
vsn sn 0 dc 0.29 sin(0.29 {-0.1/pow(10, 42/20)} 2meg)
rsp sp inp 1k
rsn sn inn 1k

xdrive vdd 0 clk rst_n code0 code1 code2 code3 code4 code5 coarse_hi fine_sel0 fine_sel1
+ fine_sel2 fine_sel3 fine_sel4 fine_sel5 fine_sel6 fine_sel7 fine_sel8 fine_sel9 fine_sel10
+ fine_sel11 fine_sel12 fine_sel13 fine_sel14 fine_sel15 fine_sel16 fine_sel17 fine_sel18
+ fine_sel19 fine_sel20 fine_sel21 miller_low_c loop_bypass_c miller_low_f loop_bypass_f sequencer_drive

xchannel vdd 0 inp inn outp outn coarse_hi fine_sel0 fine_sel1 fine_sel2 fine_sel3 fine_sel4
+ fine_sel5 fine_sel6 fine_sel7 fine_sel8 fine_sel9 fine_sel10 fine_sel11 fine_sel12 fine_sel13
+ fine_sel14 fine_sel15 fine_sel16 fine_sel17 fine_sel18 fine_sel19 fine_sel20 fine_sel21
+ miller_low_c loop_bypass_c miller_low_f loop_bypass_f lulvga_channel

* differential load
cload outp outn 1p

.include $ROOT/benches/node_shunt.spice

* average over 2 us once the start-up sequence is over
.control
* a failed operating point stops the run, not the transient fallback
optran 1 1 1 0 10u 0

save vdd vdd#branch outp outn
tran 5n 10u 0 5n
meas tran current avg vdd#branch from=8u to=10u
meas tran supply avg v(vdd) from=8u to=10u
let power = -current * supply * 1e3
echo "power_mw = $&power"
.endc
.end
