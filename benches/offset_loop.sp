offset_loop: phase margin of the offset loop around the fine stage
* The loop can't be broken inside lulvga_stage_fine, so the stage's leaf cells are wired here as
* that stage wires them, with Tian's double injection (differential) between the output buffers
* and the nets they drive. The operating point and every load stay in place. The fine stage runs
* at its highest code. Modes: tracking, low gain, restore (bypass closed, high gain) with the
* Miller outputs free, and restore with them clipped by a 60 mV input offset.

.param ml=0 lb=0 vos=0

.include $ROOT/benches/fine_stage_fixture.spice
xloop vdd 0 outp outn corep coren nbias pbias miller_low loop_bypass offset_loop

* loop break at the buffer outputs
vbreakp outp bufp dc 0 ac 0
vbreakn outn bufn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* channel load
cload outp outn 1p

.include $ROOT/benches/node_shunt.spice

.control
* ngspice's transient fallback would leave the offset loops unsettled, so a failed operating
* point stops the run. The first 0 skips plain Newton: with the Miller outputs clipped at
* slow_cold it wandered off, and gmin stepping from the start converges.
optran 0 1 1 0 10u 0

let mlset = 0*vector(4)
let lbset = 0*vector(4)
let vosset = 0*vector(4)
let mlset[1] = 1
let lbset[2] = 1
let lbset[3] = 1
let vosset[3] = 0.06
let pm = 0*vector(4)
let fc = 0*vector(4)
let l0 = 0*vector(4)
let found = 0*vector(4)
let k = 0
while k < 4
  let mlv = mlset[k]
  let lbv = lbset[k]
  let vosv = vosset[k]
  alterparam ml = $&mlv
  alterparam lb = $&lbv
  alterparam vos = $&vosv
  reset
  op
  echo "mode $&k levels: x $&v(xloop.xp) $&v(xloop.xn) y $&v(xloop.yp) $&v(xloop.yn) fold $&v(xloop.foldp) core $&v(corep)"

  * voltage injection
  alter vbreakp ac = 1
  alter vbreakn ac = -1
  alter iinjp ac = 0
  alter iinjn ac = 0
  ac dec 40 1 10g
  let tv = -(v(bufp)-v(bufn))/(v(outp)-v(outn))
  set vplot = $curplot

  * current injection
  alter vbreakp ac = 0
  alter vbreakn ac = 0
  alter iinjp ac = 1
  alter iinjn ac = -1
  ac dec 40 1 10g
  let ix = i(vbreakp) - i(vbreakn)
  let ti = ix/(2 - ix)
  let tvv = {$vplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)

  * worst margin over every unity crossing, phase wrapped to +-180
  let mag = mag(t)
  let ph = 180/pi*cph(t)
  let fr = real(frequency)
  let l0[k] = mag[0]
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
    let fc[k] = fworst
    let found[k] = 1
  end
  let k = k + 1
end

let loopgain = l0[0]
echo "loop_gain_dc = $&loopgain"
if found[0] > 0
  let v0 = pm[0]
  let f0 = fc[0]/1e3
  echo "pm_tracking_deg = $&v0"
  echo "ugf_tracking_khz = $&f0"
end
if found[1] > 0
  let v1 = pm[1]
  let f1 = fc[1]/1e3
  echo "pm_low_deg = $&v1"
  echo "ugf_low_khz = $&f1"
end
if found[2] > 0
  let v2 = pm[2]
  let f2 = fc[2]/1e6
  echo "pm_restore_deg = $&v2"
  echo "ugf_restore_mhz = $&f2"
end
if found[3] > 0
  let v3 = pm[3]
  let f3 = fc[3]/1e6
  echo "pm_restore_clipped_deg = $&v3"
  echo "ugf_restore_clipped_mhz = $&f3"
end
if found[0]*found[1]*found[2]*found[3] > 0
  let worstpm = vecmin(pm)
  echo "pm_deg = $&worstpm"
end
.endc
.end
