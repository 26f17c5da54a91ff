braidphase drawn core frequency at the bias currents of codes 0 and 255

* SUPPLIES
* Both cores start from zero with the supplies ramping, as in the range bench, because the ring's
* operating point does not converge at the fast corner.
vvdda vdda 0 pwl(0 0 20n {vdd})
vvss vss 0 0

* CORE WITH ITS SOURCES AND LOAD, PER CODE
* The feed copies what the DAC, the bias block and the buffer present to the core, so that these
* benches hold the drawn core alone.
.include $ROOT/benches/core_feed.inc
.param code_low=0 code_high=255
.subckt core_slice vdda vss a_p a_n params: code=0
isink iref_src 0 pwl(0 0 20n 0 30n 20u)
rsink iref_src 0 5meg
viref iref iref_src 0
ven en 0 pwl(0 0 150n 0 151n {vdd})
vkick kick 0 pwl(0 0 150n 0 151n {vdd} 190n {vdd} 191n 0)
xfeed vdda vss iref en kick idac icas en_hv kick_hv a_p a_n b_p b_n c_p c_n core_feed units={64 + code}
xcore vdda vss idac icas en_hv kick_hv a_p a_n b_p b_n c_p c_n bp_core
.ends core_slice

xlow vdda vss low_p low_n core_slice code={code_low}
xhigh vdda vss high_p high_n core_slice code={code_high}

.control
set num_threads=1
save v(low_p) v(low_n) v(high_p) v(high_n)
tran 50p 500n 0 50p uic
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
