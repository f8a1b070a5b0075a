levels: operating points of the level plan, with their margins
.include $ROOT/cells/lulvga_stage_coarse.spice
.include $ROOT/cells/lulvga_stage_fine.spice
.include $ROOT/cells/lulvga_channel.spice

* Whole channel at its highest code, input at 0.29 V through 1 kohm per side, Miller outputs
* free. Bounds are the level plan's (Architecture, Level plan at slow_cold); a margin is the
* room left to the bound that binds, negative where the bound is broken.
.param code=42 vos=0

vdd vdd 0 {vdd}
vsp sp 0 {0.29+vos/2}
vsn sn 0 {0.29-vos/2}
rsp sp inp 1k
rsn sn inn 1k
.include $ROOT/benches/switch_levels.spice
xchannel vdd 0 inp inn outp outn coarse_hi fine_sel0 fine_sel1 fine_sel2 fine_sel3 fine_sel4
+ fine_sel5 fine_sel6 fine_sel7 fine_sel8 fine_sel9 fine_sel10 fine_sel11 fine_sel12 fine_sel13
+ fine_sel14 fine_sel15 fine_sel16 fine_sel17 fine_sel18 fine_sel19 fine_sel20 fine_sel21
+ miller_low loop_bypass lulvga_channel
cload outp outn 1p

.include $ROOT/benches/node_shunt.spice

.control
* a failed operating point stops the run, not the transient fallback
optran 1 1 1 0 10u 0

op
let supply = v(vdd)

* coarse stage
let coarse_input_v = v(inp)
let coarse_sense_v = v(xchannel.xcoarse.sensep)
let coarse_gate_v = v(xchannel.xcoarse.gatep)
let coarse_core_v = v(xchannel.xcoarse.corep)
let coarse_fold_v = v(xchannel.xcoarse.xloop.foldp)
let coarse_gm_tail_v = v(xchannel.xcoarse.xloop.tail)
let coarse_output_v = v(xchannel.midp)
let coarse_x_v = v(xchannel.xcoarse.xloop.xp)
let coarse_miller_v = (v(xchannel.xcoarse.xloop.yp) + v(xchannel.xcoarse.xloop.yn))/2
* fine stage
let fine_input_v = v(xchannel.midp)
let fine_sense_v = v(xchannel.xfine.sensep)
let fine_gate_v = v(xchannel.xfine.gatep)
let fine_core_v = v(xchannel.xfine.corep)
let fine_fold_v = v(xchannel.xfine.xloop.foldp)
let fine_gm_tail_v = v(xchannel.xfine.xloop.tail)
let fine_output_v = v(outp)
let fine_x_v = v(xchannel.xfine.xloop.xp)
let fine_miller_v = (v(xchannel.xfine.xloop.yp) + v(xchannel.xfine.xloop.yn))/2

* margins, the binding side of each row
* stage input, sense tap: follower sink 0.15 V below, PMOS pair Vin + 0.55 + 0.10 above
let coarse_input_low = coarse_sense_v - 0.15
let coarse_input_high = supply - 0.65 - coarse_input_v
let fine_input_low = fine_sense_v - 0.15
let fine_input_high = supply - 0.65 - fine_input_v
* follower gate: op-amp output reaches vdd - 0.12
let coarse_gate_high = supply - 0.12 - coarse_gate_v
let fine_gate_high = supply - 0.12 - fine_gate_v
* core node: top PMOS source 0.15 V above, common-gate injector 0.4 V below
let coarse_core_high = supply - 0.15 - coarse_core_v
let coarse_core_low = coarse_core_v - 0.4
let fine_core_high = supply - 0.15 - fine_core_v
let fine_core_low = fine_core_v - 0.4
* fold node: Gm pair source-drain 0.45 V
let coarse_fold_margin = coarse_gm_tail_v - coarse_fold_v - 0.45
let fine_fold_margin = fine_gm_tail_v - fine_fold_v - 0.45
* buffer output and X: buffer sink 0.15 V
let coarse_output_low = coarse_output_v - 0.15
let fine_output_low = fine_output_v - 0.15
* Miller output: rest +-0.4 V, 0.1 V from each rail
let coarse_miller_low = coarse_miller_v - 0.5
let coarse_miller_high = supply - 0.5 - coarse_miller_v
let fine_miller_low = fine_miller_v - 0.5
let fine_miller_high = supply - 0.5 - fine_miller_v

echo "coarse_input_v = $&coarse_input_v"
echo "coarse_sense_v = $&coarse_sense_v"
echo "coarse_input_low_margin_v = $&coarse_input_low"
echo "coarse_input_high_margin_v = $&coarse_input_high"
echo "coarse_follower_gate_v = $&coarse_gate_v"
echo "coarse_follower_gate_margin_v = $&coarse_gate_high"
echo "coarse_core_v = $&coarse_core_v"
echo "coarse_core_high_margin_v = $&coarse_core_high"
echo "coarse_core_low_margin_v = $&coarse_core_low"
echo "coarse_fold_v = $&coarse_fold_v"
echo "coarse_gm_tail_v = $&coarse_gm_tail_v"
echo "coarse_fold_margin_v = $&coarse_fold_margin"
echo "coarse_output_v = $&coarse_output_v"
echo "coarse_x_v = $&coarse_x_v"
echo "coarse_output_margin_v = $&coarse_output_low"
echo "coarse_miller_v = $&coarse_miller_v"
echo "coarse_miller_low_margin_v = $&coarse_miller_low"
echo "coarse_miller_high_margin_v = $&coarse_miller_high"
echo "fine_input_v = $&fine_input_v"
echo "fine_sense_v = $&fine_sense_v"
echo "fine_input_low_margin_v = $&fine_input_low"
echo "fine_input_high_margin_v = $&fine_input_high"
echo "fine_follower_gate_v = $&fine_gate_v"
echo "fine_follower_gate_margin_v = $&fine_gate_high"
echo "fine_core_v = $&fine_core_v"
echo "fine_core_high_margin_v = $&fine_core_high"
echo "fine_core_low_margin_v = $&fine_core_low"
echo "fine_fold_v = $&fine_fold_v"
echo "fine_gm_tail_v = $&fine_gm_tail_v"
echo "fine_fold_margin_v = $&fine_fold_margin"
echo "fine_output_v = $&fine_output_v"
echo "fine_x_v = $&fine_x_v"
echo "fine_output_margin_v = $&fine_output_low"
echo "fine_miller_v = $&fine_miller_v"
echo "fine_miller_low_margin_v = $&fine_miller_low"
echo "fine_miller_high_margin_v = $&fine_miller_high"

* Miller input range at X: the Miller output's room to 0.1 V from a rail, over the
* amplifier's gain, measured with a 5 mV input offset
let coarse_room = coarse_miller_v - 0.1
let coarse_room_high = supply - 0.1 - coarse_miller_v
let fine_room = fine_miller_v - 0.1
let fine_room_high = supply - 0.1 - fine_miller_v
if coarse_room_high < coarse_room
  let coarse_room = coarse_room_high
end
if fine_room_high < fine_room
  let fine_room = fine_room_high
end
set coarse_room = "$&coarse_room"
set fine_room = "$&fine_room"
alterparam vos = 5m
reset
op
let coarse_gain = (v(xchannel.xcoarse.xloop.yp) - v(xchannel.xcoarse.xloop.yn))/(v(xchannel.xcoarse.xloop.xp) - v(xchannel.xcoarse.xloop.xn))
let fine_gain = (v(xchannel.xfine.xloop.yp) - v(xchannel.xfine.xloop.yn))/(v(xchannel.xfine.xloop.xp) - v(xchannel.xfine.xloop.xn))
let coarse_range = 2e3*$coarse_room/abs(coarse_gain)
let fine_range = 2e3*$fine_room/abs(fine_gain)
echo "coarse_miller_gain = $&coarse_gain"
echo "fine_miller_gain = $&fine_gain"
echo "coarse_miller_range_mv = $&coarse_range"
echo "fine_miller_range_mv = $&fine_range"
.endc
.end
