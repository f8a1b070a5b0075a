Bias start-up from a dead supply, both stages as its load
* settle_us counts from the start of the 1 us supply ramp, every node at zero, to the last time
* the bias copy current lies outside 2 % of its final value.
.include $ROOT/cells/lulvga_stage_coarse.spice
.include $ROOT/cells/lulvga_stage_fine.spice
.include $ROOT/benches/switch_levels.spice
.param code=0

* supply ramp, 1 us
vdd vdd 0 pwl(0 0 1u {vdd})

* source, 1 kohm per side
vsp sp 0 dc 0.29
vsn sn 0 dc 0.29
rsp sp inp 1k
rsn sn inn 1k

xbias vdd 0 nbias pbias bias

* copy of the bias current
vcopy vdd copy 0
xmcopy copy nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xcoarse vdd 0 inp inn midp midn nbias pbias coarse_hi miller_low_c loop_bypass_c lulvga_stage_coarse
xfine vdd 0 midp midn outp outn nbias pbias
+ fine_sel0 fine_sel1 fine_sel2 fine_sel3 fine_sel4 fine_sel5 fine_sel6 fine_sel7 fine_sel8 fine_sel9 fine_sel10
+ fine_sel11 fine_sel12 fine_sel13 fine_sel14 fine_sel15 fine_sel16 fine_sel17 fine_sel18 fine_sel19 fine_sel20 fine_sel21
+ miller_low_f loop_bypass_f lulvga_stage_fine
cload outp outn 1p

.control
tran 10n 40u uic
linearize i(vcopy)
let copy = i(vcopy)
let final = copy[length(copy) - 1]

* last sample outside 2 % of the final current, counted back from the end
let k = length(copy) - 1
while k > 0
  if abs(copy[$&k] - final) > 0.02*final
    break
  end
  let k = k - 1
end
let settle = time[$&k]/1u
let final_ua = final/1u
echo "final bias copy $&final_ua uA"

* a bias that never starts sits at leakage level and gets no figure
if final < 2u
  echo "bias did not start, no figure printed"
else
  echo "settle_us = $&settle"
end
.endc
.end
