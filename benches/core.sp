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

* bench mirror, the devices of the bias block that feed the core
xm_ref_cascode idac ncas ref_foot vss sg13_hv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xm_ref ref_foot nbias vss vss sg13_hv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xr_nbias idac nbias vss rppd w=1u l=2u
xm_copy_cascode pbias ncas copy_foot vss sg13_hv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xm_copy copy_foot nbias vss vss sg13_hv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xm_source_ref pbias pbias vdda vdda sg13_hv_pmos w=200u l=1u ng=20 as=41.2p ad=38.2p ps=230.2u pd=208.4u
xm_fix ifix ifix vss vss sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm_fix_copy pfix ifix vss vss sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm_fix_source pfix pfix vdda vdda sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm_cascode_source ncas pfix vdda vdda sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm_cascode_diode ncas ncas vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_kick_source kbias pbias vdda vdda sg13_hv_pmos w=45u l=1u ng=5 as=9.9p ad=9.9p ps=56.2u pd=56.2u
xm_kick_diode kbias kbias vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
ven en_hv 0 pwl(0 0 150n 0 150.05n {vdd})
vkick kick_hv 0 pwl(0 0 150n 0 150.05n {vdd} 190n {vdd} 190.05n 0)
xcore vdda vss nbias ncas pbias kbias en_hv kick_hv a_p a_n b_p b_n c_p c_n bp_core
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
