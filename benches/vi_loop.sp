V-I loop phase margin, coarse and fine stages at codes 0 and 42
.include $ROOT/benches/switch_levels.spice
.param code=0
.param vinj=0 iinj=0 coarse=0 fine=0 side=-1

vdd vdd 0 {vdd}

* source, 1 kohm per side
vsp sp 0 dc 0.29
vsn sn 0 dc 0.29
rsp sp inp 1k
rsn sn inn 1k

xbias vdd 0 nbias pbias bias

* coarse stage, loop broken between op-amp outputs and follower gates
xc_opp vdd 0 inp c_sensep c_drivep nbias pbias vi_opamp
xc_opn vdd 0 inn c_sensen c_driven nbias pbias vi_opamp
vc_probep c_gatep c_drivep dc 0 ac {vinj*coarse}
vc_proben c_gaten c_driven dc 0 ac {vinj*coarse*side}
ic_probep 0 c_gatep dc 0 ac {iinj*coarse}
ic_proben 0 c_gaten dc 0 ac {iinj*coarse*side}
xc_core vdd 0 c_gatep c_gaten c_sensep c_sensen c_corep c_coren c_cm c_ctrl nbias coarse_hi coarse_core
xc_cmfb vdd 0 c_cm c_ctrl nbias pbias cmfb_amp
xc_buf1 vdd 0 c_corep c_coren midp midn nbias out_buffer
xc_buf2 vdd 0 c_corep c_coren midp midn nbias out_buffer
xc_loop vdd 0 midp midn c_corep c_coren nbias pbias miller_low_c loop_bypass_c offset_loop

* fine stage, broken the same way
xf_opp vdd 0 midp f_sensep f_drivep nbias pbias vi_opamp
xf_opn vdd 0 midn f_sensen f_driven nbias pbias vi_opamp
vf_probep f_gatep f_drivep dc 0 ac {vinj*fine}
vf_proben f_gaten f_driven dc 0 ac {vinj*fine*side}
if_probep 0 f_gatep dc 0 ac {iinj*fine}
if_proben 0 f_gaten dc 0 ac {iinj*fine*side}
xf_core vdd 0 f_gatep f_gaten f_sensep f_sensen f_corep f_coren f_cm f_ctrl nbias
+ fine_sel0 fine_sel1 fine_sel2 fine_sel3 fine_sel4 fine_sel5 fine_sel6 fine_sel7 fine_sel8 fine_sel9 fine_sel10
+ fine_sel11 fine_sel12 fine_sel13 fine_sel14 fine_sel15 fine_sel16 fine_sel17 fine_sel18 fine_sel19 fine_sel20 fine_sel21
+ fine_core
xf_cmfb vdd 0 f_cm f_ctrl nbias pbias cmfb_amp
xf_buf1 vdd 0 f_corep f_coren outp outn nbias out_buffer
xf_buf2 vdd 0 f_corep f_coren outp outn nbias out_buffer
xf_buf3 vdd 0 f_corep f_coren outp outn nbias out_buffer
xf_buf4 vdd 0 f_corep f_coren outp outn nbias out_buffer
xf_buf5 vdd 0 f_corep f_coren outp outn nbias out_buffer
xf_loop vdd 0 outp outn f_corep f_coren nbias pbias miller_low_f loop_bypass_f offset_loop

* differential load
cload outp outn 1p

.include $ROOT/benches/node_shunt.spice

.control
* ngspice's transient fallback would leave the offset loops unsettled, so a failed operating
* point stops the run
optran 1 1 1 0 10u 0

* Tian's method at the p-side probe: a voltage run and a current run per case.
* side = -1 drives the two probes in antiphase (differential loop), +1 in phase.
let worst0 = 1000
let worst42 = 1000
let missing = 0
foreach code 0 42
  alterparam code=$code
  foreach stage 1 2
    if $stage = 1
      alterparam coarse=1
      alterparam fine=0
      set drive = c_drivep
      set gate = c_gatep
      set probe = vc_probep
      set name = coarse
    else
      alterparam coarse=0
      alterparam fine=1
      set drive = f_drivep
      set gate = f_gatep
      set probe = vf_probep
      set name = fine
    end
    foreach side -1 1
      alterparam side=$side
      alterparam vinj=1
      alterparam iinj=0
      reset
      ac dec 40 1e3 1e10
      set vrun = $curplot
      alterparam vinj=0
      alterparam iinj=1
      reset
      ac dec 40 1e3 1e10
      let tv = -{$vrun}.v({$drive})/{$vrun}.v({$gate})
      let returned = -i({$probe})
      let ti = -returned/(returned + 1)
      let loop = (tv*ti - 1)/(tv + ti + 2)
      let loopdb = db(loop)
      let loopph = 180/pi*cph(loop)

      * first fall through 0 dB, interpolated
      let last = length(loopdb) - 1
      let k = 0
      while k < last
        if loopdb[$&k] < 0
          break
        end
        let k = k + 1
      end
      if k = 0 or k = last
        echo "no crossover: $name stage, code $code, side $side"
        let missing = missing + 1
      else
        let j = k - 1
        let share = loopdb[$&j]/(loopdb[$&j] - loopdb[$&k])
        let phase = loopph[$&j] + share*(loopph[$&k] - loopph[$&j])
        let fc = frequency[$&j]*(frequency[$&k]/frequency[$&j])^share
        let pm = 180 + phase - 360*floor((loopph[0] + 180)/360)
        echo "$name stage, code $code, side $side: crossover $&fc Hz, margin $&pm degrees"
        if $code = 0
          if pm < worst0
            let worst0 = pm
          end
        else
          if pm < worst42
            let worst42 = pm
          end
        end
      end
    end
  end
end

if missing > 0
  echo "V-I loop margin not defined, no figure printed"
else
  let worst = worst0
  if worst42 < worst0
    let worst = worst42
  end
  echo "pm_code0_deg = $&worst0"
  echo "pm_code42_deg = $&worst42"
  echo "pm_deg = $&worst"
end
.endc
.end
