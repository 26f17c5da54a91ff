braidphase stage gain and bias ratios at codes 0, 80 and 255

* SUPPLY
vsupply vdda 0 {vdd}
vground vss 0 0

* DIFFERENTIAL INPUT
* One bench source sweeps the input of every slice's driver. Each slice adds its own balance
* source, which is then set where that DUT's output difference is zero, so that the gain is taken
* at the DUT's own balance point whatever the driver's offset.
vsweep sweep 0 dc 0 ac 1
vbalance_c0 balance_c0 0 dc 0
vbalance_c80 balance_c80 0 dc 0
vbalance_c255 balance_c255 0 dc 0

* BIAS AND STAGES PER CODE
* Three stages on one core reference, as in bp_core, opened after the DUT's next stage: a driver
* stage feeds the DUT, and the next stage's pair loads it. Every stage output carries its stage
* capacitor. The driver's inputs sit one load-diode VBE below vdda, its own output common mode.
.subckt code_slice vdda vss sweep balance in_p in_n out_p out_n params: ilsb=64u
idac vdda idac {ilsb}
rdac vdda idac 500k    ; DAC output resistance
ifix vdda ifix 20u
rfix vdda ifix 500k
xbias vdda vss ifix icas bbias tbias bp_bias
xref vdda vss idac icas nbias pbias kbias bp_ref
xbuffer_reference bbias bbias vss vss sg13_hv_nmos w=12u l=1u ng=2 as=2.2p ad=2.3p ps=14u pd=13u
xtails_reference tbias tbias vss vss sg13_hv_nmos w=36u l=3u ng=2 as=12.24p ad=6.84p ps=73.36u pd=36.76u
irest rest vss {0.6*ilsb}    ; a load diode's share of I_L at rest
xrest vdda vdda rest vss npn13G2 Nx=2 selft=0
bdrive_p drive_p 0 v=v(rest) + 0.5*(v(sweep) + v(balance))
bdrive_n drive_n 0 v=v(rest) - 0.5*(v(sweep) + v(balance))
xdriver vdda vss nbias icas pbias drive_p drive_n in_p in_n bp_stage
xdut vdda vss nbias icas pbias in_p in_n out_p out_n bp_stage
xnext vdda vss nbias icas pbias out_p out_n next_p next_n bp_stage
xc_in_p in_p vdda cap_cmim w=39.9u l=39.9u
xc_in_n in_n vdda cap_cmim w=39.9u l=39.9u
xc_out_p out_p vdda cap_cmim w=39.9u l=39.9u
xc_out_n out_n vdda cap_cmim w=39.9u l=39.9u
xc_next_p next_p vdda cap_cmim w=39.9u l=39.9u
xc_next_n next_n vdda cap_cmim w=39.9u l=39.9u
.ends code_slice

xc0 vdda vss sweep balance_c0 in_c0_p in_c0_n out_c0_p out_c0_n code_slice ilsb=64u
xc80 vdda vss sweep balance_c80 in_c80_p in_c80_n out_c80_p out_c80_n code_slice ilsb=144u
xc255 vdda vss sweep balance_c255 in_c255_p in_c255_n out_c255_p out_c255_n code_slice ilsb=319u

* gmin is raised tenfold and every node has 1 Tohm to ground, because with the defaults the
* sweep's first point failed in up to 11 of 20 mismatch samples at fast and at the hot crossing.
.options method=gear reltol=1e-4 sparse gmin=1e-11 rshunt=1e12
.save v(vdda) v(sweep) v(xc0.idac) v(xc80.idac) v(xc255.idac) v(in_c0_p) v(in_c0_n) v(in_c80_p) v(in_c80_n) v(in_c255_p) v(in_c255_n) v(out_c0_p) v(out_c0_n) v(out_c80_p) v(out_c80_n) v(out_c255_p) v(out_c255_n)
.save @n.xc0.xdut.xm_source_p.nsg13_hv_pmos[ids] @n.xc0.xdut.xm_source_n.nsg13_hv_pmos[ids] @n.xc0.xdut.xm_cascode.nsg13_hv_nmos[ids] @q.xc0.xdut.xq_load_p.qnpn13g2[ie] @n.xc80.xdut.xm_source_p.nsg13_hv_pmos[ids] @n.xc80.xdut.xm_source_n.nsg13_hv_pmos[ids]
.save @n.xc80.xdut.xm_cascode.nsg13_hv_nmos[ids] @q.xc80.xdut.xq_load_p.qnpn13g2[ie] @n.xc255.xdut.xm_source_p.nsg13_hv_pmos[ids] @n.xc255.xdut.xm_source_n.nsg13_hv_pmos[ids] @n.xc255.xdut.xm_cascode.nsg13_hv_nmos[ids] @q.xc255.xdut.xq_load_p.qnpn13g2[ie]

.control
set num_threads=1
let ratios = vector(3) * 0 - 1
let gains = vector(3) * 0 - 1

* BALANCE POINTS
* Driver and DUT both invert, so each output difference rises through zero once across the sweep.
dc vsweep -100m 100m 0.5m
let out_c0 = v(out_c0_p) - v(out_c0_n)
let out_c80 = v(out_c80_p) - v(out_c80_n)
let out_c255 = v(out_c255_p) - v(out_c255_n)
meas dc balance_c0 when out_c0=0 rise=1
meas dc balance_c80 when out_c80=0 rise=1
meas dc balance_c255 when out_c255=0 rise=1
let balance_c0_mv = balance_c0*1e3
let balance_c80_mv = balance_c80*1e3
let balance_c255_mv = balance_c255*1e3
echo "balance_c0_mv = $&balance_c0_mv"
echo "balance_c80_mv = $&balance_c80_mv"
echo "balance_c255_mv = $&balance_c255_mv"
alter vbalance_c0 dc = $&balance_c0
alter vbalance_c80 dc = $&balance_c80
alter vbalance_c255 dc = $&balance_c255

* BIAS RATIOS AND GAIN AT BALANCE
* A second sweep in half steps ends 1 mV past each DUT's balance point, from the saturated end
* where the solver starts reliably. An operating point taken at balance directly failed under mismatch.
* The gain is the DUT's own output difference over its input difference across the last 2 mV,
* and the bias ratios are read at the balance point.
dc vsweep -100m 1m 0.5m
let last = length(v(vdda)) - 1
let middle = last - 2
let first = last - 4
let step_at_balance = v(sweep)[middle]
let balance_found = abs(step_at_balance) lt 1e-6
foreach code 0 80 255
  let out = v(out_c{$code}_p) - v(out_c{$code}_n)
  let in = v(in_c{$code}_p) - v(in_c{$code}_n)
  let offset_c{$code}_mv = 1e3*out[middle]
  let gain_c{$code} = abs((out[last] - out[first])/(in[last] - in[first]))
  let isource = (abs(@n.xc{$code}.xdut.xm_source_p.nsg13_hv_pmos[ids][middle]) + abs(@n.xc{$code}.xdut.xm_source_n.nsg13_hv_pmos[ids][middle])) / 2
  let itail = @n.xc{$code}.xdut.xm_cascode.nsg13_hv_nmos[ids][middle]
  let iload = abs(@q.xc{$code}.xdut.xq_load_p.qnpn13g2[ie][middle])
  let tail_ratio_c{$code} = itail / (3 * isource)
  let offset = offset_c{$code}_mv
  let ratio = tail_ratio_c{$code}
  echo "offset_c{$code}_mv = $&offset"
  echo "tail_ratio_c{$code} = $&ratio"
end

* I_L as delivered, including the current in the DAC's output resistance
let il_c0 = 64u + (v(vdda)[middle] - v(xc0.idac)[middle]) / 500k
let il_c80 = 144u + (v(vdda)[middle] - v(xc80.idac)[middle]) / 500k
let il_c255 = 319u + (v(vdda)[middle] - v(xc255.idac)[middle]) / 500k
let load_ratio_c0 = abs(@q.xc0.xdut.xq_load_p.qnpn13g2[ie][middle]) / (il_c0 / 2)
let load_ratio_c80 = abs(@q.xc80.xdut.xq_load_p.qnpn13g2[ie][middle]) / (il_c80 / 2)
let load_ratio_c255 = abs(@q.xc255.xdut.xq_load_p.qnpn13g2[ie][middle]) / (il_c255 / 2)
echo "load_ratio_c0 = $&load_ratio_c0"
echo "load_ratio_c80 = $&load_ratio_c80"
echo "load_ratio_c255 = $&load_ratio_c255"
echo "gain_c0 = $&gain_c0"
echo "gain_c80 = $&gain_c80"
echo "gain_c255 = $&gain_c255"
let ratios[0] = tail_ratio_c0
let ratios[1] = tail_ratio_c80
let ratios[2] = tail_ratio_c255

* WORST OVER CODES
let gains[0] = gain_c0
let gains[1] = gain_c80
let gains[2] = gain_c255
let gain_min = vecmin(gains)
let gain_max = vecmax(gains)
let surplus_min_pct = 100 * (vecmin(ratios) - 1)
if balance_found
  echo "gain_min = $&gain_min"
  echo "gain_max = $&gain_max"
  echo "surplus_min_pct = $&surplus_min_pct"
else
  echo "the sweep point $&step_at_balance V was taken for the balance point, so nothing is measured"
end
.endc
.end
