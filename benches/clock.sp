braidphase clock start-up from enable
.include $ROOT/cells/bp_top.spice

.param max_step=50p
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

* CODE
* Code 0 for the start-up row. The first calibration trial sets bit 7 alone (code 128), so that
* case runs the fastest clock that the counter sees.
.param code = 0
vc7 code7_src 0 {vddd*(floor(code/128) - 2*floor(code/256))}
vc6 code6_src 0 {vddd*(floor(code/64) - 2*floor(code/128))}
vc5 code5_src 0 {vddd*(floor(code/32) - 2*floor(code/64))}
vc4 code4_src 0 {vddd*(floor(code/16) - 2*floor(code/32))}
vc3 code3_src 0 {vddd*(floor(code/8) - 2*floor(code/16))}
vc2 code2_src 0 {vddd*(floor(code/4) - 2*floor(code/8))}
vc1 code1_src 0 {vddd*(floor(code/2) - 2*floor(code/4))}
vc0 code0_src 0 {vddd*(code - 2*floor(code/2))}
rc7 code7_src code7 500
rc6 code6_src code6 500
rc5 code5_src code5 500
rc4 code4_src code4 500
rc3 code3_src code3 500
rc2 code2_src code2 500
rc1 code1_src code1 500
rc0 code0_src code0 500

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
save v(osc_clk) v(oa_p) v(oa_n)
echo "maximum step $&max_step s"
tran 50p 725n 0 $&max_step uic

* CLOCK AND THE PHASE THAT FEEDS IT
let clk = v(osc_clk)
let a = v(oa_p) - v(oa_n)
wrdata clock.txt clk a
rusage
.endc
.end
