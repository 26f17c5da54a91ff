braidphase buffer and clock chain, stand-in three-phase core

.param fmhz=250
.param amp=0.08
.param ton=10n
.param fin={fmhz*1e6}
.param wrc={6.283185307*fin*400*3p}
.param asrc={amp*sqrt(1+wrc*wrc)}

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* STAND-IN CORE OUTPUTS
* The source amplitude is raised by the 400 ohm and 3 pF pole, so that the
* buffer inputs carry amp at every frequency as the real core does.
bsa_p sa_p vdda v = -0.8 + {asrc}*min(max((time-ton)/2n,0),1)*sin(6.283185307*fin*(time-ton))
bsa_n sa_n vdda v = -0.8 - {asrc}*min(max((time-ton)/2n,0),1)*sin(6.283185307*fin*(time-ton))
bsb_p sb_p vdda v = -0.8 + {asrc}*min(max((time-ton)/2n,0),1)*sin(6.283185307*fin*(time-ton)+2.094395102)
bsb_n sb_n vdda v = -0.8 - {asrc}*min(max((time-ton)/2n,0),1)*sin(6.283185307*fin*(time-ton)+2.094395102)
bsc_p sc_p vdda v = -0.8 + {asrc}*min(max((time-ton)/2n,0),1)*sin(6.283185307*fin*(time-ton)-2.094395102)
bsc_n sc_n vdda v = -0.8 - {asrc}*min(max((time-ton)/2n,0),1)*sin(6.283185307*fin*(time-ton)-2.094395102)
rsa_p sa_p a_p 400
rsa_n sa_n a_n 400
rsb_p sb_p b_p 400
rsb_n sb_n b_n 400
rsc_p sc_p c_p 400
rsc_n sc_n c_n 400
cca_p a_p vdda 3p
cca_n a_n vdda 3p
ccb_p b_p vdda 3p
ccb_n b_n vdda 3p
ccc_p c_p vdda 3p
ccc_n c_n vdda 3p

* BIAS BLOCK OUTPUT
ibb vdda bbias 25u
rbb vdda bbias 2meg

* BLOCKS UNDER TEST
xbuf vdda 0 bbias a_p a_n b_p b_n c_p c_n oa_p oa_n ob_p ob_n oc_p oc_n bp_buffer
xclk vddd 0 oa_p osc_clk bp_clkgen
xload clk_out osc_clk vddd 0 sg13g2_buf_1
cload clk_out 0 5f

.options method=gear reltol=1e-4

.control
set num_threads=1
save a_p a_n b_p b_n c_p c_n oa_p oa_n ob_p ob_n oc_p oc_n osc_clk xbuf.fcol xbuf.ta xbuf.tb xbuf.tc xbuf.mca_p xbuf.mca_n xbuf.mcb_p xbuf.mcb_n xbuf.mcc_p xbuf.mcc_n vdda#branch vddd#branch
let vce_max = 0
let cpu_start = 0

* Frequency runs at 80 mV, then the slowest amplitude at the top frequency
foreach run 250 466 95 466_30mv
  if $run = 466_30mv
    alterparam fmhz = 466
    alterparam amp = 0.03
  else
    alterparam fmhz = $run
  end
  reset
  let f = $run
  if $run = 466_30mv
    let f = 466
  end
  let period = 1e-6/f
  let ncyc = 30
  if f > 300
    let ncyc = 50
  end
  if f < 150
    let ncyc = 14
  end
  let t_on = 10n
  let t_stop = t_on + ncyc*period
  let t_step = period/200
  tran $&t_step $&t_stop 0 $&t_step

  * FOLLOWER GAIN AND PHASES
  let t_win = t_stop - 3*period
  meas tran pp_in pp v(a_p,a_n) from=$&t_win to=$&t_stop
  meas tran pp_out pp v(oa_p,oa_n) from=$&t_win to=$&t_stop
  let gain = pp_out/pp_in
  echo "follower_gain_$run = $&gain"
  meas tran t_a when v(oa_p,oa_n)=0 rise=1 td=$&t_win
  meas tran t_b when v(ob_p,ob_n)=0 rise=1 td=$&t_win
  meas tran t_c when v(oc_p,oc_n)=0 rise=1 td=$&t_win
  let phase_b = (t_a - t_b)/period*360
  let phase_c = (t_a - t_c)/period*360
  if phase_b < 0
    let phase_b = phase_b + 360
  end
  if phase_c < 0
    let phase_c = phase_c + 360
  end
  let spacing_ab = phase_b
  let spacing_bc = phase_c - phase_b
  let spacing_ca = 360 - phase_c
  let phase_err = max(abs(vecmax(spacing_ab) - 120), max(abs(spacing_bc - 120), abs(spacing_ca - 120)))
  echo "phase_b_deg_$run = $&phase_b"
  echo "phase_c_deg_$run = $&phase_c"
  echo "phase_spacing_err_deg_$run = $&phase_err"

  * CLOCK PERIODS
  let vmid = {vddd}/2
  let vlow = 0.1*{vddd}
  let vhigh = 0.9*{vddd}
  let kmax = ncyc + 10
  let k = 1
  let last_bad = 0
  let n_rise = 0
  let t_prev = -1
  let t_first = -1
  let err_worst = 0
  let duty_sum = 0
  let duty_count = 0
  let duty_worst = 0.5
  dowhile k <= kmax
    let t_rise = -1
    meas tran t_rise when v(osc_clk)=$&vmid rise=$&k td=$&t_on
    if t_rise < 0
      break
    end
    let n_rise = k
    if t_prev > 0
      let per = t_rise - t_prev
      let err = abs(per - period)/period
      let t_fall = -1
      let v_min = 1
      let v_max = 0
      meas tran t_fall when v(osc_clk)=$&vmid fall=1 td=$&t_prev
      meas tran v_min min v(osc_clk) from=$&t_prev to=$&t_rise
      meas tran v_max max v(osc_clk) from=$&t_prev to=$&t_rise
      let duty = (t_fall - t_prev)/per
      if err > 0.05 | v_min > vlow | v_max < vhigh | t_fall > t_rise
        let last_bad = k - 1
        let err_worst = 0
        let duty_sum = 0
        let duty_count = 0
        let duty_worst = 0.5
      else
        if err > err_worst
          let err_worst = err
        end
        if abs(duty - 0.5) > abs(duty_worst - 0.5)
          let duty_worst = duty
        end
        let duty_sum = duty_sum + duty
        let duty_count = duty_count + 1
      end
    end
    let t_prev = t_rise
    let k = k + 1
  end
  if duty_count > 0
    meas tran t_good when v(osc_clk)=$&vmid rise=$&last_bad td=$&t_on
    if last_bad = 0
      meas tran t_good when v(osc_clk)=$&vmid rise=1 td=$&t_on
    end
    let start_ns = (t_good - t_on)*1e9
    let duty_pct = 100*duty_sum/duty_count
    let duty_worst_pct = 100*duty_worst
    let err_pct = 100*err_worst
  else
    let start_ns = 1e3
    let duty_pct = 0
    let duty_worst_pct = 0
    let err_pct = 100
  end
  echo "clk_duty_$run = $&duty_pct"
  echo "clk_duty_worst_$run = $&duty_worst_pct"
  echo "clk_period_err_pct_$run = $&err_pct"
  echo "clk_start_ns_$run = $&start_ns"
  echo "clk_good_periods_$run = $&duty_count"

  * SUPPLY CURRENTS
  meas tran i_vdda avg vdda#branch from=$&t_win to=$&t_stop
  meas tran i_vddd avg vddd#branch from=$&t_win to=$&t_stop
  let idda_ma = -1000*i_vdda
  let iddd_ma = -1000*i_vddd
  echo "idda_ma_$run = $&idda_ma"
  echo "iddd_ma_$run = $&iddd_ma"

  * NPN COLLECTOR-EMITTER
  let vce_run = vecmax(v(xbuf.fcol) - v(oa_p))
  let vce_run = max(vce_run, vecmax(v(xbuf.fcol) - v(oa_n)))
  let vce_run = max(vce_run, vecmax(v(xbuf.fcol) - v(ob_p)))
  let vce_run = max(vce_run, vecmax(v(xbuf.fcol) - v(ob_n)))
  let vce_run = max(vce_run, vecmax(v(xbuf.fcol) - v(oc_p)))
  let vce_run = max(vce_run, vecmax(v(xbuf.fcol) - v(oc_n)))
  let vce_run = max(vce_run, vecmax(v(vdda) - v(xbuf.fcol)))
  let vce_run = max(vce_run, vecmax(v(xbuf.mca_p) - v(xbuf.ta)))
  let vce_run = max(vce_run, vecmax(v(xbuf.mca_n) - v(xbuf.ta)))
  let vce_run = max(vce_run, vecmax(v(xbuf.mcb_p) - v(xbuf.tb)))
  let vce_run = max(vce_run, vecmax(v(xbuf.mcb_n) - v(xbuf.tb)))
  let vce_run = max(vce_run, vecmax(v(xbuf.mcc_p) - v(xbuf.tc)))
  let vce_run = max(vce_run, vecmax(v(xbuf.mcc_n) - v(xbuf.tc)))
  let tail_min = min(vecmin(v(xbuf.ta)), min(vecmin(v(xbuf.tb)), vecmin(v(xbuf.tc))))
  echo "mixer_tail_min_v_$run = $&tail_min"
  if vce_run > vce_max
    let vce_max = vce_run
  end
end

echo "vce_max_v = $&vce_max"
rusage cputime
.endc
.end
