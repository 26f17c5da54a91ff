braidphase supply power at 250 MHz
.include $ROOT/cells/bp_top.spice

* The calibration logic is simulated in d_cosim by the calibrate bench and has no transistors in
* this deck, so its supply current is not part of these figures.

.param code=86    ; about 250 MHz at tt with the extracted core

* SUPPLIES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvss vss 0 0

* REFERENCE CURRENT
isink iref_src vss 20u
rsink iref_src vss 5meg    ; bench source output resistance
viref iref iref_src 0

* CODE
* Logic inputs are driven through 500 ohm, close to a standard cell's output resistance.
vc7 c7_src 0 {vddd*floor(code/128)}
vc6 c6_src 0 {vddd*(floor(code/64) - 2*floor(code/128))}
vc5 c5_src 0 {vddd*(floor(code/32) - 2*floor(code/64))}
vc4 c4_src 0 {vddd*(floor(code/16) - 2*floor(code/32))}
vc3 c3_src 0 {vddd*(floor(code/8) - 2*floor(code/16))}
vc2 c2_src 0 {vddd*(floor(code/4) - 2*floor(code/8))}
vc1 c1_src 0 {vddd*(floor(code/2) - 2*floor(code/4))}
vc0 c0_src 0 {vddd*(code - 2*floor(code/2))}
rc7 c7_src code7 500
rc6 c6_src code6 500
rc5 c5_src code5 500
rc4 c4_src code4 500
rc3 c3_src code3 500
rc2 c2_src code2 500
rc1 c1_src code1 500
rc0 c0_src code0 500

* ENABLE AND KICK
ven en_src 0 pwl(0 0 20n 0 20.05n {vddd})
vkick kick_src 0 pwl(0 0 20n 0 20.05n {vddd} 60n {vddd} 60.05n 0)
ren en_src en 500
rkick kick_src kick 500

* SOURCE UNDER TEST
xtop vdda vddd vss iref code7 code6 code5 code4 code3 code2 code1 code0 en kick osc_clk oa_p oa_n ob_p ob_n oc_p oc_n bp_top

* COUNTER INPUT
* The stand-in for the toggle flop has a supply of its own, so that only bp_top draws from vddd.
xw_osc osc_clk vss cparasitic c=20f
vflop flop_vdd 0 {vddd}
xflop_in osc_buf osc_clk flop_vdd vss sg13g2_buf_1
xw_osc_buf osc_buf vss cparasitic c=5f

.control
set num_threads=1
save v(vdda) v(vddd) v(oa_p) v(oa_n) i(vvdda) i(vvddd)
tran 50p 340n 0 50p
rusage time

* FREQUENCY
* Twenty whole periods from 250 ns, after the ring and the bias have settled.
let oa = v(oa_p) - v(oa_n)
meas tran t_first when oa=0 rise=1 td=250n
meas tran t_last when oa=0 rise=21 td=250n
let freq_mhz = 20/(t_last - t_first)/1e6
echo "freq_mhz = $&freq_mhz"

* SUPPLY CURRENTS AND POWER
meas tran supply_a find v(vdda) at=250n
meas tran supply_d find v(vddd) at=250n
meas tran current_a avg i(vvdda) from=$&t_first to=$&t_last
meas tran current_d avg i(vvddd) from=$&t_first to=$&t_last
let vdda_ma = -1000*current_a
let vddd_ma = -1000*current_d
let power_mw = supply_a*vdda_ma + supply_d*vddd_ma
echo "vdda_ma = $&vdda_ma"
echo "vddd_ma = $&vddd_ma"
echo "power_mw = $&power_mw"
.endc
.end
