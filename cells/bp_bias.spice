.subckt bp_bias vdda vss idac ifix nbias ncas pbias kbias bbias

* TAIL REFERENCE
xm_ref_cascode idac ncas ref_foot vss sg13_hv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u    ; one third of a tail cascode
xm_ref ref_foot nbias vss vss sg13_hv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u    ; one third of a tail
xr_nbias idac nbias vss rppd w=1u l=2u    ; ties the gate to the cascode drain

* LOAD SOURCE REFERENCE
xm_copy_cascode pbias ncas copy_foot vss sg13_hv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u    ; same stack as the reference
xm_copy copy_foot nbias vss vss sg13_hv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
* The sources carry 0.9 I_L, so the tail is 11% over three sources and the stage gain is 2.5.
* At exactly three, a large swing reproduces itself and the ring runs at half its frequency.
xm_source_ref pbias pbias vdda vdda sg13_hv_pmos w=200u l=1u ng=20 as=41.2p ad=38.2p ps=230.2u pd=208.4u    ; 20 fingers to 18 in each source

* FIXED CURRENTS
xm_fix ifix ifix vss vss sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u    ; 20 uA diode
xm_fix_copy pfix ifix vss vss sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm_fix_source pfix pfix vdda vdda sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u    ; four units
xm_buffer bbias pfix vdda vdda sg13_hv_pmos w=25u l=2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u    ; five units, 25 uA

* CASCODE BIAS
xm_cascode_source ncas pfix vdda vdda sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u    ; 20 uA
xm_cascode_diode ncas ncas vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; Vgs of a cascode plus the tail Vdsat

* KICK BIAS
xm_kick_source kbias pbias vdda vdda sg13_hv_pmos w=45u l=1u ng=5 as=9.9p ad=9.9p ps=56.2u pd=56.2u    ; I_L/4
xm_kick_diode kbias kbias vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* WIRE LOADS
xc_idac idac vss cparasitic c=10f
xc_ifix ifix vss cparasitic c=10f
xc_nbias nbias vss cparasitic c=20f
xc_ncas ncas vss cparasitic c=20f
xc_pbias pbias vss cparasitic c=20f
xc_kbias kbias vss cparasitic c=10f
xc_bbias bbias vss cparasitic c=20f
xc_pfix pfix vss cparasitic c=5f
xc_ref_foot ref_foot vss cparasitic c=3f
xc_copy_foot copy_foot vss cparasitic c=3f

.ends bp_bias
