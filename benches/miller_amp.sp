miller_amp: phase margin of the Miller amplifiers inside the offset loop
* Each amplifier's loop closes through Rf/Rg to its inverting input and through the far C1 to
* its non-inverting input. Both are cut at the amplifier's output, in a copy of offset_loop
* made by scripts/probe_cells.py, with Tian's double injection, so every load and level stays.
* The fine stage runs at its highest code. Modes: high gain, low gain, and restore (bypass
* closed); the differential loop in each, and the common-mode loop at high gain.

.param ml=0 lb=0 vos=0

.include $ROOT/benches/fine_stage_fixture.spice
.include $ROOT/benches/probe_cells.spice
xloop vdd 0 outp outn corep coren nbias pbias miller_low loop_bypass ampp yp ampn yn
+ offset_loop_probe

* loop break at both amplifier outputs, Tian's double injection
vbreakp yp ampp dc 0 ac 0
vbreakn yn ampn dc 0 ac 0
iinjp 0 yp dc 0 ac 0
iinjn 0 yn dc 0 ac 0

* buffers drive the stage outputs
vbufp outp bufp 0
vbufn outn bufn 0

* channel load
cload outp outn 1p

.include $ROOT/benches/node_shunt.spice

.control
* a failed operating point stops the run, not the transient fallback
optran 1 1 1 0 10u 0

let mlset = 0*vector(4)
let lbset = 0*vector(4)
let sign = 0*vector(4) - 1
let mlset[1] = 1
let lbset[2] = 1
let sign[3] = 1
let pm = 0*vector(4)
let fc = 0*vector(4)
let found = 0*vector(4)
let k = 0
while k < 4
  let mlv = mlset[k]
  let lbv = lbset[k]
  let sv = sign[k]
  alterparam ml = $&mlv
  alterparam lb = $&lbv
  reset
  op
  echo "mode $&k levels: x $&v(xloop.xp) $&v(xloop.xn) y $&v(yp) $&v(yn)"

  * voltage injection, differential (sign -1) or common mode (sign +1)
  alter vbreakp ac = 1
  alter vbreakn ac = $&sv
  alter iinjp ac = 0
  alter iinjn ac = 0
  ac dec 40 1k 10g
  let tv = -(v(ampp) + sign[k]*v(ampn))/(v(yp) + sign[k]*v(yn))
  set vplot = $curplot

  * current injection
  alter vbreakp ac = 0
  alter vbreakn ac = 0
  alter iinjp ac = 1
  alter iinjn ac = $&sv
  ac dec 40 1k 10g
  let ix = i(vbreakp) + sign[k]*i(vbreakn)
  let ti = ix/(2 - ix)
  let tvv = {$vplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)

  * worst margin over every unity crossing, phase wrapped to +-180
  let mag = mag(t)
  let ph = 180/pi*cph(t)
  let fr = real(frequency)
  let n = length(mag)
  let j = 1
  let worst = 1000
  let fworst = 0
  while j < n
    if ((mag[j-1] - 1)*(mag[j] - 1)) <= 0
      let frac = (1 - mag[j-1])/(mag[j] - mag[j-1])
      let phj = ph[j-1] + frac*(ph[j] - ph[j-1])
      let wrapped = phj - 360*floor((phj + 180)/360)
      let pmj = 180 - abs(wrapped)
      if pmj < worst
        let worst = pmj
        let fworst = fr[j-1] + frac*(fr[j] - fr[j-1])
      end
    end
    let j = j + 1
  end
  if worst < 1000
    let pm[k] = worst
    let fc[k] = fworst/1e6
    let found[k] = 1
  end
  let k = k + 1
end

if found[0] > 0
  let v0 = pm[0]
  let f0 = fc[0]
  echo "pm_high_deg = $&v0"
  echo "ugf_high_mhz = $&f0"
end
if found[1] > 0
  let v1 = pm[1]
  let f1 = fc[1]
  echo "pm_low_deg = $&v1"
  echo "ugf_low_mhz = $&f1"
end
if found[2] > 0
  let v2 = pm[2]
  let f2 = fc[2]
  echo "pm_restore_deg = $&v2"
  echo "ugf_restore_mhz = $&f2"
end
if found[3] > 0
  let v3 = pm[3]
  let f3 = fc[3]
  echo "pm_cm_deg = $&v3"
  echo "ugf_cm_mhz = $&f3"
end
if found[0]*found[1]*found[2]*found[3] > 0
  let worstpm = vecmin(pm)
  echo "pm_deg = $&worstpm"
end
.endc
.end
