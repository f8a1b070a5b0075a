lulvga gain steps at 1 MHz, codes 0 to 42
.include $ROOT/cells/lulvga_stage_coarse.spice
.include $ROOT/cells/lulvga_stage_fine.spice
.include $ROOT/cells/lulvga_channel.spice
.include $ROOT/benches/switch_levels.spice
.param code=0

vdd vdd 0 {vdd}

* source, 1 kohm per side
vsp sp 0 dc 0.29 ac 0.5
vsn sn 0 dc 0.29 ac 0.5 180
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

setplot const
let gain = vector(43)
let k = 0
while k < 43
  alterparam code = $&k
  reset
  ac lin 1 1meg 1meg
  let gain[k] = db(v(outp) - v(outn))
  let k = k + 1
end

* steps between neighbouring codes
let step = gain[1,42] - gain[0,41]
let step_min = vecmin(step)
let step_max = vecmax(step)
let gain0 = gain[0]
let gain42 = gain[42]
echo "step_min_db = $&step_min"
echo "step_max_db = $&step_max"
echo "gain_code0_db = $&gain0"
echo "gain_code42_db = $&gain42"
print gain > gain_steps.txt
.endc
.end
