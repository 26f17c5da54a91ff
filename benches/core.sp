braidphase drawn core frequency at the bias currents of codes 0 and 255

* SUPPLIES
* Both cores start from zero with the supplies ramping, as in the range bench, because the ring's
* operating point does not converge at the fast corner.
vvdda vdda 0 pwl(0 0 20n {vdd})
vvddd vddd 0 pwl(0 0 20n {vddd})
vvss vss 0 0

* CORE WITH ITS SOURCES AND LOAD, PER CODE
* The DAC at a fixed code feeds idac from its cascoded sources, ifix for bp_bias's icas, and
* en_hv and kick_hv from its level shifters. bp_buffer loads the ring outputs.
.param code_low=0 code_high=255
.subckt core_slice vdda vddd vss a_p a_n params: code=0
isink iref_src 0 pwl(0 0 20n 0 30n 20u)
rsink iref_src 0 5meg
viref iref iref_src 0
ven en_src 0 pwl(0 0 150n 0 150.05n {vddd})
vkick kick_src 0 pwl(0 0 150n 0 150.05n {vddd} 190n {vddd} 190.05n 0)
ren en_src en 500
rkick kick_src kick 500
vb7 b7 0 pwl(0 0 20n {vddd * (floor(code / 128) - 2 * floor(code / 256))})
vb6 b6 0 pwl(0 0 20n {vddd * (floor(code / 64) - 2 * floor(code / 128))})
vb5 b5 0 pwl(0 0 20n {vddd * (floor(code / 32) - 2 * floor(code / 64))})
vb4 b4 0 pwl(0 0 20n {vddd * (floor(code / 16) - 2 * floor(code / 32))})
vb3 b3 0 pwl(0 0 20n {vddd * (floor(code / 8) - 2 * floor(code / 16))})
vb2 b2 0 pwl(0 0 20n {vddd * (floor(code / 4) - 2 * floor(code / 8))})
vb1 b1 0 pwl(0 0 20n {vddd * (floor(code / 2) - 2 * floor(code / 4))})
vb0 b0 0 pwl(0 0 20n {vddd * (code - 2 * floor(code / 2))})
xdac vdda vddd vss iref en kick b7 b6 b5 b4 b3 b2 b1 b0 idac ifix en_hv kick_hv bp_dac
xbias vdda vss ifix icas bbias bp_bias
xcore vdda vss idac icas en_hv kick_hv a_p a_n b_p b_n c_p c_n bp_core
xbuffer vdda vss bbias a_p a_n b_p b_n c_p c_n oa_p oa_n ob_p ob_n oc_p oc_n bp_buffer
.ends core_slice

xlow vdda vddd vss low_p low_n core_slice code={code_low}
xhigh vdda vddd vss high_p high_n core_slice code={code_high}

.control
set num_threads=1
save v(low_p) v(low_n) v(high_p) v(high_n)
tran 50p 500n uic
let low_diff = v(low_p) - v(low_n)
let high_diff = v(high_p) - v(high_n)

* SWING
* A ring that has stopped shows here as a swing near zero before its measures fail.
meas tran low_swing pp low_diff from=400n to=500n
meas tran high_swing pp high_diff from=400n to=500n
let low_swing_mv = low_swing * 1e3
let high_swing_mv = high_swing * 1e3
echo "low_swing_mv = $&low_swing_mv"
echo "high_swing_mv = $&high_swing_mv"

* CODE 0
meas tran low_first when low_diff=0 rise=1 td=350n
meas tran low_last when low_diff=0 rise=11 td=350n
let low_mhz = 10 / (low_last - low_first) / 1e6
echo "low_mhz = $&low_mhz"

* CODE 255
meas tran high_first when high_diff=0 rise=1 td=350n
meas tran high_last when high_diff=0 rise=21 td=350n
let high_mhz = 20 / (high_last - high_first) / 1e6
echo "high_mhz = $&high_mhz"
.endc
.end
