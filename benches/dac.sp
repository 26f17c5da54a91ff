bp_dac code steps, level shifters and static current

* SUPPLIES
vvdda vdda vss {vdd}
vvddd vddd vss {vddd}
vvss vss 0 0

* DUT
xdut vdda vddd vss iref en kick code7 code6 code5 code4 code3 code2 code1 code0 idac ifix en_hv kick_hv bp_dac

* REFERENCE SINK
viref iref nref 0
rref nref nsink 1k
isink nsink vss 20u

* BIAS BLOCK INPUT LOADS
* Stand-ins for the bias block's input diodes and the mirror gates hanging on them.
vidac idac nidac 0
xnidac nidac nidac vss vss sg13_hv_nmos w=40u l=0.5u ng=8 as=13.6p ad=13.6p ps=88u pd=88u
cidac nidac vss 300f
vifix ifix nifix 0
xnifix nifix nifix vss vss sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
cifix nifix vss 100f

* RING CORE SWITCH GATES
cenhv en_hv vss 30f
ckickhv kick_hv vss 30f

* LOGIC DRIVERS
ven sen vss pwl(0n 0 20n 0 20.1n {vddd} 1400n {vddd} 1400.1n 0)
vkick skick vss pwl(0n 0 60n 0 60.1n {vddd} 100n {vddd} 100.1n 0)
vc7 sc7 vss pwl(0n 0 900n 0 900.1n {vddd})
vc6 sc6 vss pwl(0n 0 600n 0 600.1n {vddd} 900n {vddd} 900.1n 0 1050n 0 1050.1n {vddd})
vc5 sc5 vss pwl(0n 0 450n 0 450.1n {vddd} 600n {vddd} 600.1n 0 750n 0 750.1n {vddd} 900n {vddd} 900.1n 0 1050n 0 1050.1n {vddd})
vc4 sc4 vss pwl(0n 0 450n 0 450.1n {vddd} 600n {vddd} 600.1n 0 750n 0 750.1n {vddd} 900n {vddd} 900.1n 0 1050n 0 1050.1n {vddd})
vc3 sc3 vss pwl(0n 0 450n 0 450.1n {vddd} 600n {vddd} 600.1n 0 750n 0 750.1n {vddd} 900n {vddd} 900.1n 0 1050n 0 1050.1n {vddd})
vc2 sc2 vss pwl(0n 0 450n 0 450.1n {vddd} 600n {vddd} 600.1n 0 750n 0 750.1n {vddd} 900n {vddd} 900.1n 0 1050n 0 1050.1n {vddd})
vc1 sc1 vss pwl(0n 0 450n 0 450.1n {vddd} 600n {vddd} 600.1n 0 750n 0 750.1n {vddd} 900n {vddd} 900.1n 0 1050n 0 1050.1n {vddd})
vc0 sc0 vss pwl(0n 0 300n 0 300.1n {vddd} 600n {vddd} 600.1n 0 750n 0 750.1n {vddd} 900n {vddd} 900.1n 0 1200n 0 1200.1n {vddd})

ren sen aen 100
rkick skick akick 100
rc7 sc7 ac7 100
rc6 sc6 ac6 100
rc5 sc5 ac5 100
rc4 sc4 ac4 100
rc3 sc3 ac3 100
rc2 sc2 ac2 100
rc1 sc1 ac1 100
rc0 sc0 ac0 100

xben en aen vddd vss sg13g2_buf_1
xbkick kick akick vddd vss sg13g2_buf_1
xb7 code7 ac7 vddd vss sg13g2_buf_1
xb6 code6 ac6 vddd vss sg13g2_buf_1
xb5 code5 ac5 vddd vss sg13g2_buf_1
xb4 code4 ac4 vddd vss sg13g2_buf_1
xb3 code3 ac3 vddd vss sg13g2_buf_1
xb2 code2 ac2 vddd vss sg13g2_buf_1
xb1 code1 ac1 vddd vss sg13g2_buf_1
xb0 code0 ac0 vddd vss sg13g2_buf_1

.options method=gear reltol=1e-4
.save i(vidac) i(vifix) i(viref) i(vvdda) v(vdda) v(vddd) v(en) v(en_hv) v(kick) v(kick_hv) v(code7)

.control
set num_threads=1
tran 50p 1450n

* CODE CURRENTS
* Each code is held 150 ns, and its current is averaged over the last 35 ns before the next edge.
meas tran i0 avg i(vidac) from=255n to=295n
meas tran i1 avg i(vidac) from=405n to=445n
meas tran i63 avg i(vidac) from=555n to=595n
meas tran i64 avg i(vidac) from=705n to=745n
meas tran i127 avg i(vidac) from=855n to=895n
meas tran i128 avg i(vidac) from=1005n to=1045n
meas tran i254 avg i(vidac) from=1155n to=1195n
meas tran i255 avg i(vidac) from=1305n to=1345n
meas tran ifx avg i(vifix) from=1305n to=1345n
meas tran irf avg i(viref) from=1305n to=1345n
meas tran isupply0 avg i(vvdda) from=255n to=295n
meas tran isupply255 avg i(vvdda) from=1305n to=1345n
meas tran vdda_v avg v(vdda) from=0n to=10n
meas tran vddd_v avg v(vddd) from=0n to=10n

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
print lsb_ua gain_error_pct base_error_lsb dnl_max_lsb

* SETTLING AFTER 127 TO 128
let err = abs(i(vidac) - i128) - 0.5*lsb
let half_ddd = vddd_v/2
let half_dda = vdda_v/2
meas tran t_code when v(code7)=$&half_ddd rise=1
meas tran t_last when err=0 cross=last from=890n to=1045n
let settle_ns = (t_last - t_code)*1e9
print settle_ns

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

let low_dda = 0.1*vdda_v
let high_dda = 0.9*vdda_v
meas tran en_10 when v(en_hv)=$&low_dda rise=1
meas tran en_90 when v(en_hv)=$&high_dda rise=1
meas tran en_90f when v(en_hv)=$&high_dda fall=1
meas tran en_10f when v(en_hv)=$&low_dda fall=1
let en_hv_rise_ns = (en_90 - en_10)*1e9
let en_hv_fall_ns = (en_10f - en_90f)*1e9
print en_hv_rise_ns en_hv_fall_ns

* SUPPLY
* Everything drawn from vdda, then the part beyond idac and ifix (reference sink, dump and bias legs).
let ivdda_c0_ua = -isupply0*1e6
let ivdda_c255_ua = -isupply255*1e6
let iextra_c0_ua = ivdda_c0_ua - idac_c0_ua - ifix_ua
let iextra_c255_ua = ivdda_c255_ua - idac_c255_ua - ifix_ua
print ivdda_c0_ua ivdda_c255_ua iextra_c0_ua iextra_c255_ua
.endc

.end
