braidphase stage gain and bias ratios at codes 0, 80 and 255

* SUPPLY
vsupply vdda 0 {vdd}
vground vss 0 0

* DIFFERENTIAL INPUT
* One bench source sweeps the differential input of every DUT. Each slice adds its own balance
* source, which is then set where that DUT's output difference is zero, so that the gain is taken
* at the DUT's own balance point.
vsweep sweep 0 dc 0 ac 1
vbalance_c0 balance_c0 0 dc 0
vbalance_c80 balance_c80 0 dc 0
vbalance_c255 balance_c255 0 dc 0

* BIAS AND STAGE PER CODE
* The DUT's inputs sit at its own output common mode, one VBE below vdda, as in the ring where
* every pair is driven by an identical stage.
.subckt code_slice vdda vss sweep balance out_p out_n params: ilsb=64u
idac vdda idac {ilsb}
rdac vdda idac 500k    ; DAC output resistance
ifix vdda ifix 20u
rfix vdda ifix 500k
xbias vdda vss ifix icas bbias bp_bias
xref vdda vss idac icas nbias pbias kbias bp_ref
xbuffer_diode bbias bbias vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
bin_p in_p 0 v=0.5*(v(out_p) + v(out_n)) + 0.5*(v(sweep) + v(balance))
bin_n in_n 0 v=0.5*(v(out_p) + v(out_n)) - 0.5*(v(sweep) + v(balance))
xdut vdda vss nbias icas pbias in_p in_n out_p out_n bp_stage
xnext_p out_p vss cparasitic c=3p    ; stand-in for the next stage and the core capacitor
xnext_n out_n vss cparasitic c=3p
.ends code_slice

xc0 vdda vss sweep balance_c0 out_c0_p out_c0_n code_slice ilsb=64u
xc80 vdda vss sweep balance_c80 out_c80_p out_c80_n code_slice ilsb=144u
xc255 vdda vss sweep balance_c255 out_c255_p out_c255_n code_slice ilsb=319u

.options method=gear reltol=1e-4 sparse
.save v(vdda) v(xc0.idac) v(xc80.idac) v(xc255.idac) v(out_c0_p) v(out_c0_n) v(out_c80_p) v(out_c80_n) v(out_c255_p) v(out_c255_n)

.control
set num_threads=1
let ratios = vector(3) * 0 - 1
let gains = vector(3) * 0 - 1

* BALANCE POINTS
* The stage inverts, so each output difference falls through zero once across the sweep.
dc vsweep -100m 100m 1m
let out_c0 = v(out_c0_p) - v(out_c0_n)
let out_c80 = v(out_c80_p) - v(out_c80_n)
let out_c255 = v(out_c255_p) - v(out_c255_n)
meas dc balance_c0 when out_c0=0 fall=1
meas dc balance_c80 when out_c80=0 fall=1
meas dc balance_c255 when out_c255=0 fall=1
let balance_c0_mv = balance_c0*1e3
let balance_c80_mv = balance_c80*1e3
let balance_c255_mv = balance_c255*1e3
echo "balance_c0_mv = $&balance_c0_mv"
echo "balance_c80_mv = $&balance_c80_mv"
echo "balance_c255_mv = $&balance_c255_mv"
alter vbalance_c0 dc = $&balance_c0
alter vbalance_c80 dc = $&balance_c80
alter vbalance_c255 dc = $&balance_c255

* BIAS RATIOS AT BALANCE
op
let offset_c0_mv = 1e3*(v(out_c0_p) - v(out_c0_n))
let offset_c80_mv = 1e3*(v(out_c80_p) - v(out_c80_n))
let offset_c255_mv = 1e3*(v(out_c255_p) - v(out_c255_n))
echo "offset_c0_mv = $&offset_c0_mv"
echo "offset_c80_mv = $&offset_c80_mv"
echo "offset_c255_mv = $&offset_c255_mv"
show all > /dev/null
* I_L as delivered, including the current in the DAC's output resistance
let il_c0 = 64u + (v(vdda) - v(xc0.idac)) / 500k
let il_c80 = 144u + (v(vdda) - v(xc80.idac)) / 500k
let il_c255 = 319u + (v(vdda) - v(xc255.idac)) / 500k
let isource = (abs(@n.xc0.xdut.xm_source_p.nsg13_hv_pmos[ids]) + abs(@n.xc0.xdut.xm_source_n.nsg13_hv_pmos[ids])) / 2
let itail = @n.xc0.xdut.xm_cascode.nsg13_hv_nmos[ids]
let iload = abs(@q.xc0.xdut.xq_load_p.qnpn13g2[ie])
let tail_ratio_c0 = itail / (3 * isource)
let load_ratio_c0 = iload / (il_c0 / 2)
echo "tail_ratio_c0 = $&tail_ratio_c0"
echo "load_ratio_c0 = $&load_ratio_c0"
let ratios[0] = tail_ratio_c0

let isource = (abs(@n.xc80.xdut.xm_source_p.nsg13_hv_pmos[ids]) + abs(@n.xc80.xdut.xm_source_n.nsg13_hv_pmos[ids])) / 2
let itail = @n.xc80.xdut.xm_cascode.nsg13_hv_nmos[ids]
let iload = abs(@q.xc80.xdut.xq_load_p.qnpn13g2[ie])
let tail_ratio_c80 = itail / (3 * isource)
let load_ratio_c80 = iload / (il_c80 / 2)
echo "tail_ratio_c80 = $&tail_ratio_c80"
echo "load_ratio_c80 = $&load_ratio_c80"
let ratios[1] = tail_ratio_c80

let isource = (abs(@n.xc255.xdut.xm_source_p.nsg13_hv_pmos[ids]) + abs(@n.xc255.xdut.xm_source_n.nsg13_hv_pmos[ids])) / 2
let itail = @n.xc255.xdut.xm_cascode.nsg13_hv_nmos[ids]
let iload = abs(@q.xc255.xdut.xq_load_p.qnpn13g2[ie])
let tail_ratio_c255 = itail / (3 * isource)
let load_ratio_c255 = iload / (il_c255 / 2)
echo "tail_ratio_c255 = $&tail_ratio_c255"
echo "load_ratio_c255 = $&load_ratio_c255"
let ratios[2] = tail_ratio_c255

* GAIN AT BALANCE
ac dec 10 1meg 10g
let diff_c0 = mag(v(out_c0_p) - v(out_c0_n))
let diff_c80 = mag(v(out_c80_p) - v(out_c80_n))
let diff_c255 = mag(v(out_c255_p) - v(out_c255_n))
meas ac gain_c0 find diff_c0 at=1meg
meas ac gain_c80 find diff_c80 at=1meg
meas ac gain_c255 find diff_c255 at=1meg

* WORST OVER CODES
let gains[0] = gain_c0
let gains[1] = gain_c80
let gains[2] = gain_c255
let gain_min = vecmin(gains)
let gain_max = vecmax(gains)
let surplus_min_pct = 100 * (vecmin(ratios) - 1)
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
echo "surplus_min_pct = $&surplus_min_pct"
.endc
.end
