braidphase ring settling after the search's largest code steps
.include $ROOT/cells/bp_top.spice

* STEP TIMES
* Code 0 from enable, then 128, 64 and 96 as the search sets them, 130 ns apart. The post
* script takes the same times on its command line.
.param first = 500n
.param second = 630n
.param third = 760n

* SUPPLIES
* The run starts from zero with both supplies ramping and the reference after them, as the
* calibrate and range benches do.
vvdda vdda 0 pwl(0 0 20n {vdd})
vvddd vddd 0 pwl(0 0 20n {vddd})
vvss vss 0 0

* REFERENCE CURRENT
isink iref_src 0 pwl(0 0 20n 0 30n 20u)
rsink iref_src 0 5meg
viref iref iref_src 0

* ENABLE AND KICK
ven en_src 0 pwl(0 0 325n 0 325.05n {vddd})
vkick kick_src 0 pwl(0 0 325n 0 325.05n {vddd} 365n {vddd} 365.05n 0)
ren en_src en 500
rkick kick_src kick 500

* CODE STEPS
vcode7 code7_src 0 pwl(0 0 {first} 0 {first+50p} {vddd} {second} {vddd} {second+50p} 0)
vcode6 code6_src 0 pwl(0 0 {second} 0 {second+50p} {vddd})
vcode5 code5_src 0 pwl(0 0 {third} 0 {third+50p} {vddd})
vcode_low code_low_src 0 0
rc7 code7_src code7 500
rc6 code6_src code6 500
rc5 code5_src code5 500
rc4 code_low_src code4 500
rc3 code_low_src code3 500
rc2 code_low_src code2 500
rc1 code_low_src code1 500
rc0 code_low_src code0 500

* SOURCE UNDER TEST
xtop vdda vddd vss iref code7 code6 code5 code4 code3 code2 code1 code0 en kick osc_clk oa_p oa_n ob_p ob_n oc_p oc_n bp_top
xw_osc osc_clk vss cparasitic c=20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(oa_p) v(oa_n)
tran 50p 890n 0 50p uic
let oa = v(oa_p) - v(oa_n)
wrdata settle.txt oa
rusage
.endc
.end
