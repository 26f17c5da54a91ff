braidphase ring frequency at a code held from power-up
.include $ROOT/cells/bp_top.spice

* HELD CODE
* tt's calibrated code before the capacitors moved onto the vdda plates (87 since). The make target
* sets it again with --at code=N.
.param code = 82

* SUPPLIES
* The run starts from zero with both supplies ramping and the reference after them, as the
* other whole-circuit benches do.
vvdda vdda 0 pwl(0 0 20n {vdd})
vvddd vddd 0 pwl(0 0 20n {vddd})
vvss vss 0 0

* REFERENCE CURRENT
isink iref_src 0 pwl(0 0 20n 0 30n 20u)
rsink iref_src 0 5meg
viref iref iref_src 0

* ENABLE AND KICK
* As the calibration logic raises them, once the bias voltages have settled.
ven en_src 0 pwl(0 0 325n 0 325.05n {vddd})
vkick kick_src 0 pwl(0 0 325n 0 325.05n {vddd} 365n {vddd} 365.05n 0)
ren en_src en 500
rkick kick_src kick 500

* CODE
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

* SOURCE UNDER TEST
xtop vdda vddd vss iref code7 code6 code5 code4 code3 code2 code1 code0 en kick osc_clk oa_p oa_n ob_p ob_n oc_p oc_n bp_top
xw_osc osc_clk vss cparasitic c=20f

.control
set num_threads=1
save v(oa_p) v(oa_n) v(vddd) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 50p 900n 0 50p uic
let oa = v(oa_p) - v(oa_n)

* CODE ON THE PINS
meas tran logic_supply find v(vddd) at=600n
let applied = 0
foreach bit 7 6 5 4 3 2 1 0
  meas tran level find v(code$bit) at=600n
  let applied = applied + 2^$bit * (level gt logic_supply/2)
end
echo "code = $&applied"

* FREQUENCY
* Forty periods from 650 ns, 285 ns after the kick ends. The two halves of the window are
* compared to show that the ring had settled.
meas tran t_first when oa=0 rise=1 td=650n
meas tran t_middle when oa=0 rise=21 td=650n
meas tran t_last when oa=0 rise=41 td=650n
let mhz = 40 / (t_last - t_first) / 1e6
let halves_pct = 100 * abs((t_middle - t_first) / (t_last - t_middle) - 1)
echo "mhz = $&mhz"
echo "halves_pct = $&halves_pct"
.endc
.end
