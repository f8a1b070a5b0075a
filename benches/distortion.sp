lulvga HD3 at 0.4 Vppd out, 2 MHz
.include $ROOT/cells/lulvga_stage_coarse.spice
.include $ROOT/cells/lulvga_stage_fine.spice
.include $ROOT/cells/lulvga_channel.spice
.include $ROOT/benches/switch_levels.spice
.param code=0 drive=0.1

vdd vdd 0 {vdd}

* differential sine, 1 kohm per side
vsp sp 0 dc 0.29 ac 0.5 sin(0.29 {drive} 2meg)
vsn sn 0 dc 0.29 ac 0.5 180 sin(0.29 {-drive} 2meg)
rsp sp inp 1k
rsn sn inn 1k

xchannel vdd 0 inp inn outp outn coarse_hi
+ fine_sel0 fine_sel1 fine_sel2 fine_sel3 fine_sel4 fine_sel5 fine_sel6 fine_sel7 fine_sel8 fine_sel9 fine_sel10
+ fine_sel11 fine_sel12 fine_sel13 fine_sel14 fine_sel15 fine_sel16 fine_sel17 fine_sel18 fine_sel19 fine_sel20 fine_sel21
+ miller_low_c loop_bypass_c miller_low_f loop_bypass_f lulvga_channel

* differential load
cload outp outn 1p

.include $ROOT/benches/node_shunt.spice

* drive for 0.4 Vppd out, from the small-signal gain at 2 MHz
.control
* ngspice's transient fallback would leave the offset loops unsettled, so a failed operating
* point stops the run
optran 1 1 1 0 10u 0

save outp outn
ac lin 1 2meg 2meg
let gain = mag(v(outp) - v(outn))
let drive = 0.1 / mean(gain)
alterparam drive = $&drive
reset

* 1 us to settle, then 8 whole cycles
tran 1n 5u 1u
linearize v(outp) v(outn)
let difference = v(outp) - v(outn)
meas tran top max difference from=1u to=5u
meas tran bottom min difference from=1u to=5u
let swing = top - bottom
echo "output_vppd = $&swing"
wrdata distortion.dat difference
.endc
.end
