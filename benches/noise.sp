lulvga input-referred noise at 1 MHz, code 42
.include $ROOT/cells/lulvga_stage_coarse.spice
.include $ROOT/cells/lulvga_stage_fine.spice
.include $ROOT/cells/lulvga_channel.spice
.include $ROOT/benches/switch_levels.spice
.param code=42

vdd vdd 0 {vdd}

* differential source; its 1 kohm resistors are noiseless, so the figure is the channel's own
vin drive 0 dc 0 ac 1
vcm cm 0 0.29
ep sp cm drive 0 0.5
en sn cm drive 0 -0.5
rsp sp inp 1k noisy=0
rsn sn inn 1k noisy=0

xchannel vdd 0 inp inn outp outn coarse_hi
+ fine_sel0 fine_sel1 fine_sel2 fine_sel3 fine_sel4 fine_sel5 fine_sel6 fine_sel7 fine_sel8 fine_sel9 fine_sel10
+ fine_sel11 fine_sel12 fine_sel13 fine_sel14 fine_sel15 fine_sel16 fine_sel17 fine_sel18 fine_sel19 fine_sel20 fine_sel21
+ miller_low_c loop_bypass_c miller_low_f loop_bypass_f lulvga_channel

* differential load
cload outp outn 1p

.include $ROOT/benches/node_shunt.spice

.control
* ngspice's transient fallback would leave the offset loops unsettled, so a failed operating
* point stops the run
optran 1 1 1 0 10u 0

noise v(outp, outn) vin lin 1 1meg 1meg 1
setplot noise1
let density = mean(inoise_spectrum) * 1e9
echo "input_nv = $&density"
print all > noise_contributions.txt
.endc
.end
