braidphase third harmonic of oa - ob, trimmed to 250 MHz
.include $ROOT/cells/bp_top.spice

.param code = 82    ; first trial, near 250 MHz at tt

* The operating point of bp_top at fast converges only with gmin raised to 1e-10 S, which adds
* 0.1 nA across each junction at 1 V beside bias currents of a microampere and more.
.options gmin=1e-10

* SUPPLIES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvss vss 0 0

* REFERENCE CURRENT
isink iref_src 0 20u
rsink iref_src 0 5meg    ; bench source output resistance
viref iref iref_src 0

* ENABLE AND KICK
ven en_src 0 pwl(0 0 20n 0 20.05n {vddd})
vkick kick_src 0 pwl(0 0 20n 0 20.05n {vddd} 60n {vddd} 60.05n 0)
ren en_src en 50
rkick kick_src kick 50

* CODE
vc7 code7_src 0 {vddd*(floor(code/128) - 2*floor(code/256))}
vc6 code6_src 0 {vddd*(floor(code/64) - 2*floor(code/128))}
vc5 code5_src 0 {vddd*(floor(code/32) - 2*floor(code/64))}
vc4 code4_src 0 {vddd*(floor(code/16) - 2*floor(code/32))}
vc3 code3_src 0 {vddd*(floor(code/8) - 2*floor(code/16))}
vc2 code2_src 0 {vddd*(floor(code/4) - 2*floor(code/8))}
vc1 code1_src 0 {vddd*(floor(code/2) - 2*floor(code/4))}
vc0 code0_src 0 {vddd*(code - 2*floor(code/2))}
rc7 code7_src code7 50
rc6 code6_src code6 50
rc5 code5_src code5 50
rc4 code4_src code4 50
rc3 code3_src code3 50
rc2 code2_src code2 50
rc1 code1_src code1 50
rc0 code0_src code0 50

* SOURCE UNDER TEST
xtop vdda vddd vss iref code7 code6 code5 code4 code3 code2 code1 code0 en kick osc_clk oa_p oa_n ob_p ob_n oc_p oc_n bp_top

* COUNTER INPUT AND MIXER ROUTES
xw_osc osc_clk vss cparasitic c=20f
xw_oa_p oa_p vss cparasitic c=20f
xw_oa_n oa_n vss cparasitic c=20f
xw_ob_p ob_p vss cparasitic c=20f
xw_ob_n ob_n vss cparasitic c=20f
xw_oc_p oc_p vss cparasitic c=20f
xw_oc_n oc_n vss cparasitic c=20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddd) v(oa_p) v(oa_n) v(ob_p) v(ob_n) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
shell rm -f hd3.txt

* TRIM AND FINAL RUN
* Runs 1 and 2 stop once the period has settled to 0.1%, about 100 ns after en, and each moves
* the code by f proportional to 64 + code. Run 3 keeps 110 ns of settled record for the spectrum.
* Every measure starts from -1 and the code is read back from the pins, because a failed measure
* or alterparam keeps the old value.
set run = 1
set requested = -1
set trim_ok = 1
repeat 3
  if $run lt 3
    tran 50p 170n 0 50p
    set from = 110n
    set edges = 9
  else
    tran 50p 230n 120n 50p
    set from = 125n
    set edges = 21
  end
  rusage time

  * APPLIED CODE
  let logic_supply = -1
  meas tran logic_supply find v(vddd) at=$from
  let applied = 0
  foreach bit 7 6 5 4 3 2 1 0
    let level = -1
    meas tran level find v(code$bit) at=$from
    if level lt 0
      set trim_ok = 0
    end
    let applied = applied + 2^$bit * (level gt logic_supply / 2)
  end
  if logic_supply lt 0
    set trim_ok = 0
  end
  if $requested ge 0
    if applied ne $requested
      echo "trim failed: code $requested requested, $&applied on the pins"
      set trim_ok = 0
    end
  end

  * FREQUENCY
  let oa = v(oa_p) - v(oa_n)
  let t_first = -1
  let t_last = -1
  meas tran t_first when oa=0 rise=1 td=$from
  meas tran t_last when oa=0 rise=$edges td=$from
  if t_first lt 0 or t_last le t_first
    echo "trim failed: no frequency in run $run"
    set trim_ok = 0
  end
  if $trim_ok eq 0
    break
  end
  let freq = ($edges - 1) / (t_last - t_first)
  let freq_mhz = freq / 1e6
  echo "trim run $run: code $&applied, $&freq_mhz MHz"
  if $run eq 3
    if abs(freq - 250e6) gt 5e6
      echo "trim failed: $&freq_mhz MHz after three runs"
      set trim_ok = 0
    end
  end

  * NEXT CODE
  if $run lt 3
    let next = floor((64 + applied) * 250e6 / freq - 64 + 0.5)
    let next = next * (next gt 0)
    let next = next - (next - 255) * (next gt 255)
    set requested = "$&next"
    alterparam code = $&next
    reset
  end
  let step = $run + 1
  set run = "$&step"
end

* RESULT
if $trim_ok eq 1
  echo "trim_code = $&applied"
  echo "trim_freq_mhz = $&freq_mhz"
  let ob = v(ob_p) - v(ob_n)
  wrdata hd3.txt oa ob
else
  echo "trim failed: no spectrum written"
end
.endc
.end
