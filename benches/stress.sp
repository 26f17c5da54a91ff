braidphase npn13G2 collector-emitter stress over power-up, enable, kick, code steps and disable
.include $ROOT/cells/bp_top.spice

* SEQUENCE
* The first run brings vdda up ahead of vddd, steps the code 0, 128, 255 with the ring running and
* lowers en. The second brings vddd up first and enables at code 128. The third ramps both supplies
* together with the code already at powerup_code (0 or 255) and raises en at 325 ns, as the
* calibration logic does after reset. Events set past the end of a run never occur.
.param max_step=50p
.csparam max_step={max_step}
.param powerup_code=255
.csparam powerup_code={powerup_code}
.param ramp=200n
.param t_vdda=0
.param t_vddd=200n
.param t_code128=650n
.param t_code255=800n
.param t_en=450n
.param t_off=950n

* SUPPLIES
vvdda vdda 0 pwl(0 0 {t_vdda+1n} 0 {t_vdda+1n+ramp} {vdd})
vvddd vddd 0 pwl(0 0 {t_vddd+1n} 0 {t_vddd+1n+ramp} {vddd})
vvss vss 0 0

* REFERENCE CURRENT
* The sink has about 0.1 V of compliance, as a mirror would, so that it cannot pull iref below
* ground while vdda is still off.
bsink iref_src vss i=20u*tanh(max(v(iref_src),0)/50m)
rsink iref_src vss 5meg    ; bench source output resistance
viref iref iref_src 0

* CODE
* Logic inputs are driven through 500 ohm, close to a standard cell's output resistance.
vcode_msb msb_src 0 pwl(0 0 {t_code128} 0 {t_code128+50p} {vddd})
vcode_lsb lsb_src 0 pwl(0 0 {t_code255} 0 {t_code255+50p} {vddd})
rc7 msb_src code7 500
rc6 lsb_src code6 500
rc5 lsb_src code5 500
rc4 lsb_src code4 500
rc3 lsb_src code3 500
rc2 lsb_src code2 500
rc1 lsb_src code1 500
rc0 lsb_src code0 500

* ENABLE AND KICK
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+50p} {vddd} {t_off} {vddd} {t_off+50p} 0)
vkick kick_src 0 pwl(0 0 {t_en} 0 {t_en+50p} {vddd} {t_en+40n} {vddd} {t_en+40.05n} 0)
ren en_src en 500
rkick kick_src kick 500

* SOURCE UNDER TEST
xtop vdda vddd vss iref code7 code6 code5 code4 code3 code2 code1 code0 en kick osc_clk oa_p oa_n ob_p ob_n oc_p oc_n bp_top

* COUNTER INPUT
xw_osc osc_clk vss cparasitic c=20f
xflop_in osc_buf osc_clk vddd vss sg13g2_buf_1    ; stands in for the toggle flop's clock pin
xw_osc_buf osc_buf vss cparasitic c=5f

.control
set num_threads=1

* DEVICE LIST
* Collector and emitter nets of every npn13G2 in bp_top, in the same order as the names.
set devices = ( )
set collectors = ( )
set emitters = ( )
foreach stage a b c
  foreach side p n
    set devices = ( $devices xtop.xcore.xstage_{$stage}_xq_pair_{$side} xtop.xcore.xstage_{$stage}_xq_load_{$side} )
    set collectors = ( $collectors xtop.{$stage}_{$side} vdda )
    set emitters = ( $emitters xtop.xcore.xstage_{$stage}_tail xtop.{$stage}_{$side} )
  end
end
foreach phase a b c
  foreach side p n
    set devices = ( $devices xtop.xbuffer.xqf{$phase}_{$side} xtop.xbuffer.xqd{$phase}_{$side}1 xtop.xbuffer.xqd{$phase}_{$side}2 )
    set collectors = ( $collectors xtop.xbuffer.fcol vdda xtop.xbuffer.md{$phase}_{$side} )
    set emitters = ( $emitters o{$phase}_{$side} xtop.xbuffer.md{$phase}_{$side} xtop.xbuffer.mc{$phase}_{$side} )
  end
  set devices = ( $devices xtop.xbuffer.xqm{$phase}_p xtop.xbuffer.xqm{$phase}_n )
  set collectors = ( $collectors xtop.xbuffer.mc{$phase}_n xtop.xbuffer.mc{$phase}_p )
  set emitters = ( $emitters xtop.xbuffer.t{$phase} xtop.xbuffer.t{$phase} )
end
set devices = ( $devices xtop.xbuffer.xqcol )
set collectors = ( $collectors vdda )
set emitters = ( $emitters xtop.xbuffer.fcol )
let device_count = $#devices
echo "npn_count = $&device_count"

save vdda oa_p oa_n ob_p ob_n oc_p oc_n xtop.a_p xtop.a_n xtop.b_p xtop.b_n xtop.c_p xtop.c_n
save xtop.xcore.xstage_a_tail xtop.xcore.xstage_b_tail xtop.xcore.xstage_c_tail
save xtop.xbuffer.fcol xtop.xbuffer.ta xtop.xbuffer.tb xtop.xbuffer.tc
save xtop.xbuffer.mca_p xtop.xbuffer.mca_n xtop.xbuffer.mcb_p xtop.xbuffer.mcb_n xtop.xbuffer.mcc_p xtop.xbuffer.mcc_n
save xtop.idac xtop.icas xtop.xcore.nbias
save xtop.xbuffer.mda_p xtop.xbuffer.mda_n xtop.xbuffer.mdb_p xtop.xbuffer.mdb_n xtop.xbuffer.mdc_p xtop.xbuffer.mdc_n

let vce_max = 0
let worst_time = 0
set worst_device = none
set worst_run = none
* A held swing starts at 1 V and a running one at 0, so that a window that is never measured fails its row.
let held_after_disable = 1
let held_at_powerup = 1
let running_after_step = 0
let running_from_en = 0

set runs = ( vdda_first vddd_first powerup )
let pass = 1
dowhile pass <= 3
  set run = $runs[$&pass]
  if pass = 1
    let t_stop = 1100n
  end
  if pass = 2
    alterparam t_vdda = 200n
    alterparam t_vddd = 0
    alterparam t_code128 = 420n
    alterparam t_code255 = 1
    alterparam t_off = 1
    reset
    let t_stop = 650n
  end
  if pass = 3
    alterparam ramp = 20n
    alterparam t_vdda = 0
    alterparam t_vddd = 0
    alterparam t_en = 325n
    alterparam t_code128 = 1
    alterparam t_code255 = 1
    let t_stop = 540n
    if powerup_code > 0
      alterparam t_code128 = 0.5n
      alterparam t_code255 = 0.5n
      let t_stop = 500n
    end
    reset
  end
  echo "maximum step $&max_step s"
  tran 50p $&t_stop 0 $&max_step
  rusage time
  let oa = v(oa_p) - v(oa_n)

  * RING AT EACH CODE
  * Five periods, ending before the next event, so that a dead ring fails the measure.
  if pass = 1
    set windows = ( code0 code128 code255 )
    set starts = ( 570n 740n 890n )
  end
  if pass = 2
    set windows = ( code128 )
    set starts = ( 590n )
  end
  if pass = 3
    set windows = ( code0 )
    if powerup_code > 0
      set windows = ( code255 )
    end
    set starts = ( 470n )
  end
  let w = 1
  foreach window $windows
    unlet t_first t_sixth swing
    meas tran t_first when oa=0 rise=1 td=$starts[$&w]
    meas tran t_sixth when oa=0 rise=6 td=$starts[$&w]
    meas tran swing pp oa from=$&t_first to=$&t_sixth
    let freq = 5/(t_sixth - t_first)/1e6
    echo "freq_{$run}_{$window}_mhz = $&freq"
    echo "swing_{$run}_{$window}_v = $&swing"
    if pass = 1
      if w = 3
        let running_after_step = swing
      end
    end
    if pass = 3
      let running_from_en = swing
    end
    let w = w + 1
  end

  * HELD RING
  * From 100 ns after en falls, and over the last 45 ns before en at power-up.
  if pass = 1
    unlet swing
    meas tran swing pp oa from=1050n to=1100n
    let held_after_disable = swing
    echo "held_swing_disabled_v = $&swing"
  end
  if pass = 3
    unlet swing
    meas tran swing pp oa from=280n to=325n
    let held_at_powerup = swing
    echo "held_swing_powerup_v = $&swing"

    * BIAS AT EN
    * Each net's last departure of more than 1% from its value as en rises.
    foreach net xtop.idac xtop.icas xtop.xcore.nbias
      unlet level moved
      meas tran level find v($net) at=325n
      let moved = (abs(v($net) - level) gt 0.01*abs(level)) * (time lt 325e-9) * time
      let settle_ns = vecmax(moved)*1e9
      let peak = vecmax(v($net))
      echo "$net: $&level V at en, last 1% departure at $&settle_ns ns, peak $&peak V"
    end
  end

  * WORST DEVICE
  * vce is cleared for every device because a let that fails keeps the previous vector.
  let run_max = 0
  let k = 1
  dowhile k <= device_count
    set collector = $collectors[$&k]
    set emitter = $emitters[$&k]
    unlet vce
    let vce = v($collector) - v($emitter)
    let peak = vecmax(vce)
    if peak > run_max
      let run_max = peak
    end
    if peak > vce_max
      let vce_max = peak
      let worst_time = vecmax((vce >= peak) * time)
      set worst_device = $devices[$&k]
      set worst_run = $run
    end
    let k = k + 1
  end
  echo "vce_max_{$run}_v = $&run_max"
  let pass = pass + 1
end

let worst_ns = worst_time*1e9
echo "vce_max_v = $&vce_max"
let held_swing = held_after_disable
if held_at_powerup > held_swing
  let held_swing = held_at_powerup
end
let running_swing = running_after_step
if powerup_code > 0
  if running_from_en < running_swing
    let running_swing = running_from_en
  end
end
let held_swing_mv = held_swing*1e3
let running_swing_mv = running_swing*1e3
echo "held_swing_mv = $&held_swing_mv"
echo "running_swing_code255_mv = $&running_swing_mv"
echo "worst npn13G2: $worst_device in the $worst_run run at $&worst_ns ns"
.endc
.end
