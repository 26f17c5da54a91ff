braidphase drawn core frequency at the bias currents of codes 0 and 255

* SUPPLIES
* Both cores start from zero with the supply ramping, as in the range bench, because the ring's
* operating point does not converge at the fast corner.
vvdda vdda 0 pwl(0 0 20n {vdd})
vvss vss 0 0

* BIAS AND CORE PER CODE
.subckt core_slice vdda vss a_p a_n params: il=64u
idac vdda idac pwl(0 0 20n 0 30n {il})
ifix vdda ifix pwl(0 0 20n 0 30n 20u)

* bias block's cascode current
xm_fix ifix ifix vss vss sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm_fix_copy pfix ifix vss vss sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm_fix_source pfix pfix vdda vdda sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm_cascode_source icas pfix vdda vdda sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
ven en_hv 0 pwl(0 0 150n 0 150.05n {vdd})
vkick kick_hv 0 pwl(0 0 150n 0 150.05n {vdd} 190n {vdd} 190.05n 0)
xcore vdda vss idac icas en_hv kick_hv a_p a_n b_p b_n c_p c_n bp_core
.ends core_slice

xlow vdda vss low_p low_n core_slice il=64u
xhigh vdda vss high_p high_n core_slice il=319u

.control
set num_threads=1
save v(low_p) v(low_n) v(high_p) v(high_n)
tran 50p 500n uic
let low_diff = v(low_p) - v(low_n)
let high_diff = v(high_p) - v(high_n)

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
