bp_dac code currents, step error and static supply current

.param code = 0

* DUT AND ITS LOADS
.include $ROOT/benches/dac_fixture.inc

* LOGIC DRIVERS
* The code bits follow the parameter, and every input passes a kit buffer as in bp_top.
ven sen vss {vddd}
vkick skick vss 0
vc7 sc7 vss {vddd*(floor(code/128) - 2*floor(code/256))}
vc6 sc6 vss {vddd*(floor(code/64) - 2*floor(code/128))}
vc5 sc5 vss {vddd*(floor(code/32) - 2*floor(code/64))}
vc4 sc4 vss {vddd*(floor(code/16) - 2*floor(code/32))}
vc3 sc3 vss {vddd*(floor(code/8) - 2*floor(code/16))}
vc2 sc2 vss {vddd*(floor(code/4) - 2*floor(code/8))}
vc1 sc1 vss {vddd*(floor(code/2) - 2*floor(code/4))}
vc0 sc0 vss {vddd*(code - 2*floor(code/2))}

.options method=gear reltol=1e-4 sparse
.save i(vidac) i(vifix) i(viref) i(vvdda) v(vddd) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1

* CODE CURRENTS
* One operating point per code. The vectors live in the constant plot, so that they outlive
* each op's own plot, and start negative so that a code whose op is lost cannot pass.
set codes = ( 0 1 63 64 127 128 254 255 )
let currents = vector(8) * 0 - 1
let supplies = vector(8) * 0 - 1
let fixed = vector(8) * 0 - 1
let reference = vector(8) * 0 - 1
let pins_ok = 1
let k = 0
foreach code $codes
  alterparam code = $code
  reset
  op
  let currents[k] = i(vidac)
  let supplies[k] = -i(vvdda)
  let fixed[k] = i(vifix)
  let reference[k] = i(viref)

  * The code is read back from the DAC's pins, because alterparam keeps the old value silently
  * when it fails.
  let applied = 0
  foreach bit 7 6 5 4 3 2 1 0
    let applied = applied + 2^$bit * (v(code$bit) gt v(vddd)/2)
  end
  if applied ne $code
    echo "code $code requested, $&applied on the pins"
    let pins_ok = 0
  end
  let k = k + 1
end
rusage time

let i0 = currents[0]
let i1 = currents[1]
let i63 = currents[2]
let i64 = currents[3]
let i127 = currents[4]
let i128 = currents[5]
let i254 = currents[6]
let i255 = currents[7]
let ifx = fixed[7]
let irf = reference[7]
let idac_c0_ua = i0*1e6
let idac_c1_ua = i1*1e6
let idac_c63_ua = i63*1e6
let idac_c64_ua = i64*1e6
let idac_c127_ua = i127*1e6
let idac_c128_ua = i128*1e6
let idac_c254_ua = i254*1e6
let idac_c255_ua = i255*1e6
let ifix_ua = ifx*1e6
let iref_ua = irf*1e6
print idac_c0_ua idac_c1_ua idac_c63_ua idac_c64_ua idac_c127_ua idac_c128_ua idac_c254_ua idac_c255_ua
print ifix_ua iref_ua

* LINEARITY
let lsb = (i255 - i0)/255
let lsb_ua = lsb*1e6
let gain_error_pct = 100*(lsb/(irf/20) - 1)
let base_error_lsb = i0/lsb - 64
let dnl_c1 = abs((i1 - i0)/lsb - 1)
let dnl_c64 = abs((i64 - i63)/lsb - 1)
let dnl_c128 = abs((i128 - i127)/lsb - 1)
let dnl_c255 = abs((i255 - i254)/lsb - 1)
let dnl = vector(4)
let dnl[0] = dnl_c1
let dnl[1] = dnl_c64
let dnl[2] = dnl_c128
let dnl[3] = dnl_c255
let dnl_max_lsb = vecmax(dnl)
print lsb_ua gain_error_pct base_error_lsb

* A lost code leaves the step error unprinted, so that its rows fail.
if pins_ok eq 1 and vecmin(currents) gt 0
  print dnl_max_lsb
else
  echo "step error not measured"
end

* SUPPLY
* Everything drawn from vdda, then the part beyond idac and ifix (reference sink, dump and bias legs).
let ivdda_c0_ua = supplies[0]*1e6
let ivdda_c255_ua = supplies[7]*1e6
let iextra_c0_ua = ivdda_c0_ua - idac_c0_ua - ifix_ua
let iextra_c255_ua = ivdda_c255_ua - idac_c255_ua - ifix_ua
print ivdda_c0_ua ivdda_c255_ua iextra_c0_ua iextra_c255_ua
.endc

.end
