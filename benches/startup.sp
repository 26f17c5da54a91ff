braidphase start-up from enable at the lowest code
.include $ROOT/cells/bp_top.spice

* The ring runs at most 200 MHz at code 0 (range_low), so a 100 ps step gives at least 50 a period.
.param max_step=100p
.csparam max_step={max_step}

* SUPPLIES
* The run starts from zero with both supplies ramping and the reference after them, because the
* ring's operating point is not found reliably at the fast corner.
vvdda vdda 0 pwl(0 0 20n {vdd})
vvddd vddd 0 pwl(0 0 20n {vddd})
vvss vss 0 0

* REFERENCE CURRENT
isink iref_src 0 pwl(0 0 20n 0 30n 20u)
rsink iref_src 0 5meg    ; bench source output resistance
viref iref iref_src 0

* CODE 0
vcode code_src 0 0
rc7 code_src code7 500
rc6 code_src code6 500
rc5 code_src code5 500
rc4 code_src code4 500
rc3 code_src code3 500
rc2 code_src code2 500
rc1 code_src code1 500
rc0 code_src code0 500

* ENABLE AND KICK
* As the calibration logic drives them with start high from reset: reset is released at 50 ns,
* and en rises on the reference edge at 325 ns, once the bias voltages have settled. The kick
* is held for the two 20 ns reference cycles after it.
ven en_src 0 pwl(0 0 325n 0 325.05n {vddd})
vkick kick_src 0 pwl(0 0 325n 0 325.05n {vddd} 365n {vddd} 365.05n 0)
ren en_src en 500
rkick kick_src kick 500

* SOURCE UNDER TEST
xtop vdda vddd vss iref code7 code6 code5 code4 code3 code2 code1 code0 en kick osc_clk oa_p oa_n ob_p ob_n oc_p oc_n bp_top

* COUNTER INPUT
xw_osc osc_clk vss cparasitic c=20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ngspice reads c as its speed-of-light constant ahead of a vector of that name, and wrdata
* then refuses the column. The constant is removed so that the file keeps the names a, b and c.
setplot const
unlet c

save v(xtop.a_p) v(xtop.a_n) v(xtop.b_p) v(xtop.b_n) v(xtop.c_p) v(xtop.c_n)
echo "maximum step $&max_step s"
tran 100p 1.075u 0 $&max_step uic

* CORE PHASES
let a = v(xtop.a_p) - v(xtop.a_n)
let b = v(xtop.b_p) - v(xtop.b_n)
let c = v(xtop.c_p) - v(xtop.c_n)
wrdata startup.txt a b c
rusage
.endc
.end
