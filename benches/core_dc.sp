braidphase drawn core stage balance at the code-255 bias

* SUPPLIES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvss vss 0 0

* REFERENCE CURRENT
isink iref 0 20u
rsink iref 0 5meg

* CODE 255, RING HELD
* With en low the hold switch shorts stage a's outputs, so every stage rests at its balance point.
ven en 0 0
vkick kick 0 0
vcode code 0 {vddd}
xdac vdda vddd vss iref en kick code code code code code code code code idac_dac ifix en_hv kick_hv bp_dac
vidac idac_dac idac 0
xbias vdda vss ifix icas bbias bp_bias
xcore vdda vss idac icas en_hv kick_hv a_p a_n b_p b_n c_p c_n bp_core
xbuffer vdda vss bbias a_p a_n b_p b_n c_p c_n oa_p oa_n ob_p ob_n oc_p oc_n bp_buffer

* LOAD ERROR
* Draws a fraction of stage b's load current (0.6 I_L at balance) around its diodes.
.param load_error=0
ierr_p vdda b_p {load_error * 0.6 * 319u}
ierr_n vdda b_n {load_error * 0.6 * 319u}

.control
set num_threads=1
op
let il_ua = i(vidac) * 1e6
echo "il_ua = $&il_ua"

* OUTPUT COMMON MODE BELOW VDDA
let cm_a = v(vdda) - (v(a_p) + v(a_n)) / 2
let cm_b = v(vdda) - (v(b_p) + v(b_n)) / 2
let cm_c = v(vdda) - (v(c_p) + v(c_n)) / 2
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

* every node, for the supply pieces that Magic names
set filetype=ascii
write core_dc.raw
.endc
.end
