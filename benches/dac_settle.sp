bp_dac settling after the 127 to 128 step and level shifter edges

* CODE STEP
* Operating points at codes 0, 255 and 128 give the LSB and the final current, then a short
* transient runs from 127 to the step.
.param from_code = 0
.param to_code = 0
.param t_step = 35n
.func bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}

* DUT AND ITS LOADS
.include $ROOT/benches/dac_fixture.inc

* LOGIC DRIVERS
ven sen vss pwl(0n 0 5n 0 5.1n {vddd} 120n {vddd} 120.1n 0)
vkick skick vss pwl(0n 0 15n 0 15.1n {vddd} 25n {vddd} 25.1n 0)
vc7 sc7 vss pwl(0 {vddd*bit(from_code, 128)} {t_step} {vddd*bit(from_code, 128)} {t_step+0.1n} {vddd*bit(to_code, 128)})
vc6 sc6 vss pwl(0 {vddd*bit(from_code, 64)} {t_step} {vddd*bit(from_code, 64)} {t_step+0.1n} {vddd*bit(to_code, 64)})
vc5 sc5 vss pwl(0 {vddd*bit(from_code, 32)} {t_step} {vddd*bit(from_code, 32)} {t_step+0.1n} {vddd*bit(to_code, 32)})
vc4 sc4 vss pwl(0 {vddd*bit(from_code, 16)} {t_step} {vddd*bit(from_code, 16)} {t_step+0.1n} {vddd*bit(to_code, 16)})
vc3 sc3 vss pwl(0 {vddd*bit(from_code, 8)} {t_step} {vddd*bit(from_code, 8)} {t_step+0.1n} {vddd*bit(to_code, 8)})
vc2 sc2 vss pwl(0 {vddd*bit(from_code, 4)} {t_step} {vddd*bit(from_code, 4)} {t_step+0.1n} {vddd*bit(to_code, 4)})
vc1 sc1 vss pwl(0 {vddd*bit(from_code, 2)} {t_step} {vddd*bit(from_code, 2)} {t_step+0.1n} {vddd*bit(to_code, 2)})
vc0 sc0 vss pwl(0 {vddd*bit(from_code, 1)} {t_step} {vddd*bit(from_code, 1)} {t_step+0.1n} {vddd*bit(to_code, 1)})

.options method=gear reltol=1e-4 sparse
.save i(vidac) v(vdda) v(vddd) v(en) v(en_hv) v(kick) v(kick_hv) v(code7)

.control
set num_threads=1

* STATIC CURRENTS
let levels = vector(3) * 0 - 1
let k = 0
foreach code 0 255 128
  alterparam from_code = $code
  alterparam to_code = $code
  reset
  op
  let levels[k] = i(vidac)
  let k = k + 1
end

* STEP
alterparam from_code = 127
alterparam to_code = 128
reset
tran 50p 135n
rusage time
let i128 = levels[2]
let lsb = (levels[1] - levels[0])/255
let lsb_ua = lsb*1e6
print lsb_ua

* SETTLING AFTER 127 TO 128
* The last crossing of half an LSB counts only if the current stays inside from there to the
* end of the run, 100 ns after the step.
let err = abs(i(vidac) - i128) - 0.5*lsb
let half_ddd = v(vddd)[0]/2
let half_dda = v(vdda)[0]/2
let t_code = -1
let t_last = -1
let err_end = 1
meas tran t_code when v(code7)=$&half_ddd rise=1
meas tran t_last when err=0 cross=last from=30n to=135n
meas tran err_end max err from=115n to=135n
if t_code gt 0 and t_last gt t_code and err_end lt 0 and lsb gt 0
  let settle_ns = (t_last - t_code)*1e9
  print settle_ns
else
  echo "settling not measured"
end

* LEVEL SHIFTERS
meas tran en_in_rise when v(en)=$&half_ddd rise=1
meas tran en_out_rise when v(en_hv)=$&half_dda rise=1
meas tran en_in_fall when v(en)=$&half_ddd fall=1
meas tran en_out_fall when v(en_hv)=$&half_dda fall=1
meas tran kick_in_rise when v(kick)=$&half_ddd rise=1
meas tran kick_out_rise when v(kick_hv)=$&half_dda rise=1
meas tran kick_in_fall when v(kick)=$&half_ddd fall=1
meas tran kick_out_fall when v(kick_hv)=$&half_dda fall=1
let en_rise_delay_ns = (en_out_rise - en_in_rise)*1e9
let en_fall_delay_ns = (en_out_fall - en_in_fall)*1e9
let kick_rise_delay_ns = (kick_out_rise - kick_in_rise)*1e9
let kick_fall_delay_ns = (kick_out_fall - kick_in_fall)*1e9
print en_rise_delay_ns en_fall_delay_ns kick_rise_delay_ns kick_fall_delay_ns

let low_dda = 0.1*v(vdda)[0]
let high_dda = 0.9*v(vdda)[0]
meas tran en_10 when v(en_hv)=$&low_dda rise=1
meas tran en_90 when v(en_hv)=$&high_dda rise=1
meas tran en_90f when v(en_hv)=$&high_dda fall=1
meas tran en_10f when v(en_hv)=$&low_dda fall=1
let en_hv_rise_ns = (en_90 - en_10)*1e9
let en_hv_fall_ns = (en_10f - en_90f)*1e9
print en_hv_rise_ns en_hv_fall_ns
.endc

.end
