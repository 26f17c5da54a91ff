braidphase drawn core stage balance at the code-255 bias

* SUPPLIES
* The operating point is found by ramping the supplies and waiting, because a direct solve loses
* the rppd at the fast corner. The bias lines settle within a few hundred nanoseconds.
vvdda vdda 0 pwl(0 0 20n {vdd})
vvss vss 0 0

* REFERENCE CURRENT
isink iref 0 pwl(0 0 20n 0 30n 20u)
rsink iref 0 5meg

* CODE 255, RING HELD
* The feed copies what the DAC, the bias block and the buffer present to the core. With en low the
* hold switches short every stage's outputs, so every stage rests at its balance point.
.include $ROOT/benches/core_feed.inc
ven en 0 0
vkick kick 0 0
xfeed vdda vss iref en kick idac_feed icas en_hv kick_hv a_p a_n b_p b_n c_p c_n core_feed units=319
vidac idac_feed idac 0
xcore vdda vss idac icas en_hv kick_hv a_p a_n b_p b_n c_p c_n bp_core

* LOAD ERROR
* Draws a fraction of stage b's load current (0.6 I_L at balance) around its diodes.
.param load_error=0
ierr_p vdda b_p {load_error * 0.6 * 319u}
ierr_n vdda b_n {load_error * 0.6 * 319u}

.control
set num_threads=1
save v(vdda) v(a_p) v(a_n) v(b_p) v(b_n) v(c_p) v(c_n) i(vidac)
* The ring is held, so the step follows only the bias. The stress bench checks the held ring at 50 ps.
tran 10n 1.5u 0 10n uic
meas tran il find i(vidac) at=1.5u
let il_ua = il * 1e6
echo "il_ua = $&il_ua"

* OUTPUT COMMON MODE BELOW VDDA
let cm_a_t = v(vdda) - (v(a_p) + v(a_n)) / 2
let cm_b_t = v(vdda) - (v(b_p) + v(b_n)) / 2
let cm_c_t = v(vdda) - (v(c_p) + v(c_n)) / 2
meas tran cm_a find cm_a_t at=1.5u
meas tran cm_b find cm_b_t at=1.5u
meas tran cm_c find cm_c_t at=1.5u
meas tran cm_c_early find cm_c_t at=1.2u
let settle_uv = abs(cm_c - cm_c_early) * 1e6
echo "settle_uv = $&settle_uv"
let cm_a_mv = cm_a * 1e3
let cm_b_mv = cm_b * 1e3
let cm_c_mv = cm_c * 1e3
echo "cm_a_mv = $&cm_a_mv"
echo "cm_b_mv = $&cm_b_mv"
echo "cm_c_mv = $&cm_c_mv"

let high = cm_a
let low = cm_a
if cm_b > high
  let high = cm_b
end
if cm_c > high
  let high = cm_c
end
if cm_b < low
  let low = cm_b
end
if cm_c < low
  let low = cm_c
end
let cm_spread_mv = (high - low) * 1e3
echo "cm_spread_mv = $&cm_spread_mv"
.endc
.end
