.subckt bp_bias vdda vss ifix icas bbias tbias

* FIXED CURRENTS
xm_fix ifix ifix vss vss sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u    ; 20 uA diode
xm_fix_copy pfix ifix vss vss sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm_fix_source pfix pfix vdda vdda sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u    ; four units
xm_buffer bbias pfix vdda vdda sg13_hv_pmos w=25u l=2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u    ; five units, 25 uA
xm_copy_tails tbias pfix vdda vdda sg13_hv_pmos w=25u l=2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u    ; mixer-input copy tails, 25 uA

* CASCODE CURRENT
* Sent to the cascode diode in the core as a current, not as a gate voltage.
xm_cascode_source icas pfix vdda vdda sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u    ; 20 uA

* WIRE LOADS
xc_ifix ifix vss cparasitic c=10f
xc_icas icas vss cparasitic c=20f
xc_bbias bbias vss cparasitic c=20f
xc_tbias tbias vss cparasitic c=20f
xc_pfix pfix vss cparasitic c=5f

.ends bp_bias
