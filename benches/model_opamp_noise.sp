lulvga model bench: V-I op-amp input noise
.param in_cm=0.29

vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias bias

vin inp 0 dc {in_cm} ac 1
xopamp vdd 0 inp inn out nbias pbias vi_opamp

* open loop for AC, output held near the follower gate's level for DC
vshift out shifted 0.5
lfeedback shifted inn 1e6
cground inn 0 1

* follower gate load
cgate out 0 100f

.include $ROOT/benches/node_shunt.spice

.control
optran 1 1 1 0 10u 0
noise v(out) vin dec 5 10k 10meg
setplot previous
wrdata opamp_noise.dat inoise_spectrum
.endc
.end
