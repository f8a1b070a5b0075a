lulvga residual output offset at code 42, input shorted
.include $ROOT/cells/lulvga_stage_coarse.spice
.include $ROOT/cells/lulvga_stage_fine.spice
.include $ROOT/cells/lulvga_channel.spice

* The loops are settled in a transient, restored (sense resistors bypassed) for 10 us and
* then tracking for 10 us, so the offset is read from a settled loop.
.param code=42 restore=10u

* operating point at slow_cold with mismatch
.include $ROOT/benches/node_shunt.spice

vdd vdd 0 {vdd}

* shorted input through the source resistors
vcm cm 0 0.29
rsp cm inp 1k
rsn cm inn 1k

* static switch levels at code 42, the bypass driven here
.subckt static_levels coarse_hi
+ fine_sel0 fine_sel1 fine_sel2 fine_sel3 fine_sel4 fine_sel5 fine_sel6 fine_sel7 fine_sel8
+ fine_sel9 fine_sel10 fine_sel11 fine_sel12 fine_sel13 fine_sel14 fine_sel15 fine_sel16
+ fine_sel17 fine_sel18 fine_sel19 fine_sel20 fine_sel21 miller_low_c loop_bypass_c miller_low_f loop_bypass_f
+ params: code=0
.include $ROOT/benches/switch_levels.spice
.ends static_levels
xlevels coarse_hi fine_sel0 fine_sel1 fine_sel2 fine_sel3 fine_sel4 fine_sel5 fine_sel6
+ fine_sel7 fine_sel8 fine_sel9 fine_sel10 fine_sel11 fine_sel12 fine_sel13 fine_sel14
+ fine_sel15 fine_sel16 fine_sel17 fine_sel18 fine_sel19 fine_sel20 fine_sel21 miller_low_c
+ static_bypass_c miller_low_f static_bypass_f static_levels code={code}
vbypass_c loop_bypass_c 0 pwl(0 {vdd} {restore} {vdd} {restore+2n} 0)
vbypass_f loop_bypass_f 0 pwl(0 {vdd} {restore} {vdd} {restore+2n} 0)

xchannel vdd 0 inp inn outp outn coarse_hi
+ fine_sel0 fine_sel1 fine_sel2 fine_sel3 fine_sel4 fine_sel5 fine_sel6 fine_sel7 fine_sel8 fine_sel9 fine_sel10
+ fine_sel11 fine_sel12 fine_sel13 fine_sel14 fine_sel15 fine_sel16 fine_sel17 fine_sel18 fine_sel19 fine_sel20 fine_sel21
+ miller_low_c loop_bypass_c miller_low_f loop_bypass_f lulvga_channel

* differential load
cload outp outn 1p

.control
save outp outn
tran 20n 20u
let difference = (v(outp) - v(outn)) * 1e3
let common = (v(outp) + v(outn)) / 2
meas tran signed find difference at=19.9u
meas tran restored find difference at=9.9u
meas tran output_common find common at=19.9u
let offset = abs(signed)
let drift = signed - restored
echo "offset_mv = $&offset"
echo "offset_signed_mv = $&signed"
echo "tracking_drift_mv = $&drift"
echo "output_common_v = $&output_common"
.endc
.end
