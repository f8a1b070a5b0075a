lulvga model bench: offset loop at its stage's levels
.param out_cm=0.29 core_cm=0.79

vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias bias

* sense input, differential about the stage's output level
vdrive drive 0 dc 0 ac 1
vcm cm 0 {out_cm}
esourcep sourcep cm drive 0 0.5
esourcen sourcen cm drive 0 -0.5
vsensep sourcep outp 0
vsensen sourcen outn 0

* core nodes held at the stage's level
vcorep corep 0 {core_cm}
vcoren coren 0 {core_cm}
hcorep injectp 0 vcorep 1
hcoren injectn 0 vcoren 1

vmiller_low miller_low 0 0
vloop_bypass loop_bypass 0 0

xloop vdd 0 outp outn corep coren nbias pbias miller_low loop_bypass offset_loop

.include $ROOT/benches/node_shunt.spice

.control
* figures go to values.txt, away from the simulator's own messages
optran 1 1 1 0 10u 0

* injection Gm and the Miller transfer, at DC X follows the sense input
dc vdrive -40m 40m 1m
let inject = i(vcorep) - i(vcoren)
let y = v(xloop.yp) - v(xloop.yn)
let gm_curve = deriv(inject)
let miller_curve = deriv(y)
meas dc gm find gm_curve at=0
meas dc miller_dc find miller_curve at=0
meas dc y_max max y
meas dc y_min min y
print gm miller_dc y_max y_min >> values.txt

* X admittance and Miller gain, tracking
ac lin 1 5k 5k
let x = v(xloop.xp) - v(xloop.xn)
let current = i(vsensep) - i(vsensen)
let r_track = real((v(outp) - v(outn) - x) / current)
let c_track = imag(current / x) / (2 * pi * 5e3)
let a_track = mag((v(xloop.yp) - v(xloop.yn)) / x)
print r_track c_track a_track >> values.txt

* Miller closed-loop pole, tracking
ac dec 20 1k 1g
let miller_rel = mag((v(xloop.yp) - v(xloop.yn)) / (v(xloop.xp) - v(xloop.xn)))
let miller_rel = miller_rel / miller_rel[0]
meas ac miller_pole_high when miller_rel=0.70711 fall=1
print miller_pole_high >> values.txt

* low gain
alter @vmiller_low[dc] = $VDD
ac lin 1 5k 5k
let x = v(xloop.xp) - v(xloop.xn)
let current = i(vsensep) - i(vsensen)
let c_low = imag(current / x) / (2 * pi * 5e3)
let a_low = mag((v(xloop.yp) - v(xloop.yn)) / x)
print c_low a_low >> values.txt
ac dec 20 1k 1g
let miller_rel = mag((v(xloop.yp) - v(xloop.yn)) / (v(xloop.xp) - v(xloop.xn)))
let miller_rel = miller_rel / miller_rel[0]
meas ac miller_pole_low when miller_rel=0.70711 fall=1
print miller_pole_low >> values.txt

* restore, bypass closed at high gain
alter @vmiller_low[dc] = 0
alter @vloop_bypass[dc] = $VDD
ac lin 1 5k 5k
let x = v(xloop.xp) - v(xloop.xn)
let current = i(vsensep) - i(vsensen)
let r_bypass = real((v(outp) - v(outn) - x) / current)
print r_bypass >> values.txt

* injected noise current, tracking
alter @vloop_bypass[dc] = 0
noise v(injectp, injectn) vdrive dec 5 10k 10meg
setplot previous
wrdata loop_noise.dat onoise_spectrum
.endc
.end
