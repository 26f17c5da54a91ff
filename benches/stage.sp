braidphase stage gain and bias ratios at codes 0, 80 and 255

* SUPPLY
vsupply vdda 0 {vdd}
vground vss 0 0

* BIAS AND STAGES PER CODE
* The driving stage has its inputs tied to its outputs, so it rests at the
* symmetric point one VBE below vdda and sets the DUT input level.
.subckt code_slice vdda vss out_p out_n params: ilsb=64u
idac vdda idac {ilsb}
rdac vdda idac 500k    ; DAC output resistance
ifix vdda ifix 20u
rfix vdda ifix 500k
xbias vdda vss idac ifix nbias ncas pbias kbias bbias bp_bias
xbuffer_diode bbias bbias vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xdriver vdda vss nbias ncas pbias drive_p drive_n drive_p drive_n bp_stage
vin_p in_p drive_p dc 0 ac 0.5
vin_n in_n drive_n dc 0 ac 0.5 180
xdut vdda vss nbias ncas pbias in_p in_n out_p out_n bp_stage
xnext_p out_p vss cparasitic c=3p    ; stand-in for the next stage and the core capacitor
xnext_n out_n vss cparasitic c=3p
.ends code_slice

xc0 vdda vss out_c0_p out_c0_n code_slice ilsb=64u
xc80 vdda vss out_c80_p out_c80_n code_slice ilsb=144u
xc255 vdda vss out_c255_p out_c255_n code_slice ilsb=319u

.options method=gear reltol=1e-4
.save v(vdda) v(xc0.idac) v(xc80.idac) v(xc255.idac) v(out_c0_p) v(out_c0_n) v(out_c80_p) v(out_c80_n) v(out_c255_p) v(out_c255_n)

.control
set num_threads=1
op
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

let isource = (abs(@n.xc80.xdut.xm_source_p.nsg13_hv_pmos[ids]) + abs(@n.xc80.xdut.xm_source_n.nsg13_hv_pmos[ids])) / 2
let itail = @n.xc80.xdut.xm_cascode.nsg13_hv_nmos[ids]
let iload = abs(@q.xc80.xdut.xq_load_p.qnpn13g2[ie])
let tail_ratio_c80 = itail / (3 * isource)
let load_ratio_c80 = iload / (il_c80 / 2)
echo "tail_ratio_c80 = $&tail_ratio_c80"
echo "load_ratio_c80 = $&load_ratio_c80"

let isource = (abs(@n.xc255.xdut.xm_source_p.nsg13_hv_pmos[ids]) + abs(@n.xc255.xdut.xm_source_n.nsg13_hv_pmos[ids])) / 2
let itail = @n.xc255.xdut.xm_cascode.nsg13_hv_nmos[ids]
let iload = abs(@q.xc255.xdut.xq_load_p.qnpn13g2[ie])
let tail_ratio_c255 = itail / (3 * isource)
let load_ratio_c255 = iload / (il_c255 / 2)
echo "tail_ratio_c255 = $&tail_ratio_c255"
echo "load_ratio_c255 = $&load_ratio_c255"

ac dec 10 1meg 10g
let diff_c0 = mag(v(out_c0_p) - v(out_c0_n))
let diff_c80 = mag(v(out_c80_p) - v(out_c80_n))
let diff_c255 = mag(v(out_c255_p) - v(out_c255_n))
meas ac gain_c0 find diff_c0 at=1meg
meas ac gain_c80 find diff_c80 at=1meg
meas ac gain_c255 find diff_c255 at=1meg

* WORST OVER CODES
let gains = vector(3)
let gains[0] = gain_c0
let gains[1] = gain_c80
let gains[2] = gain_c255
let gain_min = vecmin(gains)
let gain_max = vecmax(gains)
let ratios = vector(3)
let ratios[0] = op1.tail_ratio_c0
let ratios[1] = op1.tail_ratio_c80
let ratios[2] = op1.tail_ratio_c255
let surplus_min_pct = 100 * (vecmin(ratios) - 1)
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
echo "surplus_min_pct = $&surplus_min_pct"
.endc
.end
