.subckt bp_ref vdda vss idac icas nbias pbias kbias

* TAIL REFERENCE
* Placed among the tails, on the same ground as the copies.
xm_ref_cascode idac icas ref_foot vss sg13_hv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u    ; one third of a tail cascode
xm_ref ref_foot nbias vss vss sg13_hv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u    ; one third of a tail
xr_nbias idac nbias vss rppd w=1u l=2u    ; ties the gate to the cascode drain

* LOAD SOURCE REFERENCE
* The diode sits among the sources, on the same supply as the copies.
xm_copy_cascode pbias icas copy_foot vss sg13_hv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u    ; same stack as the reference
xm_copy copy_foot nbias vss vss sg13_hv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
* The sources carry 0.9 I_L, so the tail is 11% over three sources and the stage gain is 2.5.
* At exactly three, a large swing reproduces itself and the ring runs at half its frequency.
xm_source_ref pbias pbias vdda vdda sg13_hv_pmos w=200u l=1u ng=20 as=41.2p ad=38.2p ps=230.2u pd=208.4u    ; 20 fingers to 18 in each source

* CASCODE BIAS
xm_cascode_diode icas icas vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; Vgs of a cascode plus the tail Vdsat, from icas

* KICK BIAS
xm_kick_source kbias pbias vdda vdda sg13_hv_pmos w=45u l=1u ng=5 as=9.9p ad=9.9p ps=56.2u pd=56.2u    ; 45 to 200 um of the source reference, 0.225 I_L
xm_kick_diode kbias kbias vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

.ends bp_ref
