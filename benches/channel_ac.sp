lulvga channel response, 100 Hz to 1 GHz
.include $ROOT/cells/lulvga_stage_coarse.spice
.include $ROOT/cells/lulvga_stage_fine.spice
.include $ROOT/cells/lulvga_channel.spice
.include $ROOT/benches/switch_levels.spice
.param code=0 vos=0

vdd vdd 0 {vdd}

* source with a differential offset, 1 kohm per side
vsp sp 0 dc {0.29+vos/2} ac 0.5
vsn sn 0 dc {0.29-vos/2} ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k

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

ac dec 40 100 1g
let gain = db(v(outp) - v(outn))
meas ac passband find gain at=1e6
let relative = gain - passband
meas ac low when relative=-3 rise=1
meas ac high when relative=-3 fall=last
let bw = high / 1e6
let hpf = low / 1e3
echo "bw_mhz = $&bw"
echo "hpf_khz = $&hpf"
echo "passband_db = $&passband"
wrdata channel_ac.dat gain
.endc
.end
