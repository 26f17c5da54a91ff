braidphase tuning range at codes 0 and 255
.include $ROOT/cells/bp_top.spice

.param max_step=50p
.csparam max_step={max_step}

* SUPPLIES
* Every run starts from zero with the supplies ramping, because the ring's operating point
* does not converge at the fast corner.
vvdda vdda 0 pwl(0 0 20n {vdd})
vvddd vddd 0 pwl(0 0 20n {vddd})
vvss vss 0 0

* REFERENCE CURRENT
isink iref_src 0 pwl(0 0 20n 0 30n 20u)
rsink iref_src 0 5meg
viref iref iref_src 0

* ENABLE, KICK AND CODE
* Code 0 from power-up, every bit raised together at 650 ns.
ven en_src 0 pwl(0 0 100n 0 100.05n {vddd})
vkick kick_src 0 pwl(0 0 100n 0 100.05n {vddd} 140n {vddd} 140.05n 0)
vcode code_src 0 pwl(0 0 650n 0 650.05n {vddd})
ren en_src en 500
rkick kick_src kick 500
rc7 code_src code7 500
rc6 code_src code6 500
rc5 code_src code5 500
rc4 code_src code4 500
rc3 code_src code3 500
rc2 code_src code2 500
rc1 code_src code1 500
rc0 code_src code0 500

* SOURCE UNDER TEST
xtop vdda vddd vss iref code7 code6 code5 code4 code3 code2 code1 code0 en kick osc_clk oa_p oa_n ob_p ob_n oc_p oc_n bp_top
xw_osc osc_clk vss cparasitic c=20f

.control
set num_threads=1
save v(oa_p) v(oa_n)
echo "maximum step $&max_step s"
tran 50p 1000n 0 $&max_step uic
let phase_a = v(oa_p) - v(oa_n)

* CODE 0
meas tran low_first when phase_a=0 rise=1 td=400n
meas tran low_last when phase_a=0 rise=21 td=400n
let low_mhz = 20 / (low_last - low_first) / 1e6
echo "low_mhz = $&low_mhz"

* CODE 255
meas tran high_first when phase_a=0 rise=1 td=800n
meas tran high_last when phase_a=0 rise=41 td=800n
let high_mhz = 40 / (high_last - high_first) / 1e6
echo "high_mhz = $&high_mhz"
.endc
.end
