lulvga high-pass corner against input offset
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
cload outp outn 1p

.include $ROOT/benches/node_shunt.spice

.control
* a failed operating point stops the run, not the transient fallback
optran 1 1 1 0 10u 0

op
let coarse_x = (v(xchannel.xcoarse.xloop.xp) - v(xchannel.xcoarse.xloop.xn)) * 1e3
let coarse_yp = v(xchannel.xcoarse.xloop.yp)
let coarse_yn = v(xchannel.xcoarse.xloop.yn)
let fine_x = (v(xchannel.xfine.xloop.xp) - v(xchannel.xfine.xloop.xn)) * 1e3
let fine_yp = v(xchannel.xfine.xloop.yp)
let fine_yn = v(xchannel.xfine.xloop.yn)
let offset = (v(outp) - v(outn)) * 1e3
echo "coarse_x_mv = $&coarse_x"
echo "coarse_yp_v = $&coarse_yp"
echo "coarse_yn_v = $&coarse_yn"
echo "fine_x_mv = $&fine_x"
echo "fine_yp_v = $&fine_yp"
echo "fine_yn_v = $&fine_yn"
echo "output_offset_mv = $&offset"

ac dec 40 100 1g
let gain = db(v(outp) - v(outn))
meas ac passband find gain at=1e6
let relative = gain - passband
meas ac low when relative=-3 rise=1
let hpf = low / 1e3
echo "hpf_khz = $&hpf"
.endc
.end
