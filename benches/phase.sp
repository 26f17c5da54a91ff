braidphase phase spacing of the buffered outputs at code 105, untrimmed
.include $ROOT/cells/bp_top.spice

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

* CODE 105
vhigh code_high 0 {vddd}
vlow code_low 0 0
rc7 code_low code7 50
rc6 code_high code6 50
rc5 code_high code5 50
rc4 code_low code4 50
rc3 code_high code3 50
rc2 code_low code2 50
rc1 code_low code1 50
rc0 code_high code0 50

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
save v(oa_p) v(oa_n) v(ob_p) v(ob_n) v(oc_p) v(oc_n)

* At code 105 the period settles to 0.1% within 100 ns of en at every corner. The record starts
* there to keep the run short, and holds 110 ns, 22 to 29 periods.
tran 50p 230n 120n 50p
rusage time

let oa = v(oa_p) - v(oa_n)
let ob = v(ob_p) - v(ob_n)
let oc = v(oc_p) - v(oc_n)
wrdata phase.txt oa ob oc
.endc
.end
