lulvga model bench: both stages at 1 MHz, driven at the input and at each core
.include $ROOT/benches/switch_levels.spice
.param code=0

vdd vdd 0 {vdd}

* source, 1 kohm per side
vsp sp 0 dc 0.29 ac 0.5
vsn sn 0 dc 0.29 ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k

* the channel with its core nodes on ports
xchannel vdd 0 inp inn outp outn coarse_corep coarse_coren fine_corep fine_coren coarse_hi
+ fine_sel0 fine_sel1 fine_sel2 fine_sel3 fine_sel4 fine_sel5 fine_sel6 fine_sel7 fine_sel8 fine_sel9 fine_sel10
+ fine_sel11 fine_sel12 fine_sel13 fine_sel14 fine_sel15 fine_sel16 fine_sel17 fine_sel18 fine_sel19 fine_sel20 fine_sel21
+ miller_low_c loop_bypass_c miller_low_f loop_bypass_f lulvga_channel_probe

* differential load
cload outp outn 1p

* core drive, 1 A differential when switched on
icoarsep 0 coarse_corep dc 0 ac 0
icoarsen 0 coarse_coren dc 0 ac 0 180
ifinep 0 fine_corep dc 0 ac 0
ifinen 0 fine_coren dc 0 ac 0 180

.include $ROOT/benches/node_shunt.spice

.control
* figures go to values.txt, away from the simulator's own messages
optran 1 1 1 0 10u 0

* levels for the offset-loop benches
op
let mid_cm = (v(xchannel.midp) + v(xchannel.midn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
let coarse_core_cm = (v(coarse_corep) + v(coarse_coren)) / 2
let fine_core_cm = (v(fine_corep) + v(fine_coren)) / 2
print mid_cm out_cm coarse_core_cm fine_core_cm >> values.txt

* input drive
ac lin 1 1meg 1meg
let input = mag(v(inp) - v(inn))
let coarse_core = mag(v(coarse_corep) - v(coarse_coren))
let mid = mag(v(xchannel.midp) - v(xchannel.midn))
let fine_core = mag(v(fine_corep) - v(fine_coren))
let output = mag(v(outp) - v(outn))
print input coarse_core mid fine_core output >> values.txt

* coarse core drive
alter @vsp[acmag]=0
alter @vsn[acmag]=0
alter @icoarsep[acmag]=0.5
alter @icoarsen[acmag]=0.5
ac lin 1 1meg 1meg
let coarse_r1 = mag(v(coarse_corep) - v(coarse_coren))
print coarse_r1 >> values.txt

* fine core drive
alter @icoarsep[acmag]=0
alter @icoarsen[acmag]=0
alter @ifinep[acmag]=0.5
alter @ifinen[acmag]=0.5
ac lin 1 1meg 1meg
let fine_r1 = mag(v(fine_corep) - v(fine_coren))
print fine_r1 >> values.txt
.endc
.end
