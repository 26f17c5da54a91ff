.subckt bp_stage vdda vss nbias ncas pbias in_p in_n out_p out_n

* INPUT PAIR
* Self-heating is off in every npn13G2: the kit's thermal node stops the operating point above
* about 100 C. The buffer's shared collector diode dissipates most (1.4 mW at slow), but each
* single-unit emitter follower runs hottest, about 2.6 K above ambient at slow.
xq_pair_p out_p in_p tail vss npn13G2 Nx=6 selft=0    ; three load areas
xq_pair_n out_n in_n tail vss npn13G2 Nx=6 selft=0

* LOAD DIODES
xq_load_p vdda vdda out_p vss npn13G2 Nx=2 selft=0
xq_load_n vdda vdda out_n vss npn13G2 Nx=2 selft=0

* LOAD SOURCES
xm_source_p out_p pbias vdda vdda sg13_hv_pmos w=180u l=1u ng=18 as=37.2p ad=34.2p ps=207.4u pd=186.8u    ; 0.9 I_L from the bias block, Vov near 0.3 V at code 255
xm_source_n out_n pbias vdda vdda sg13_hv_pmos w=180u l=1u ng=18 as=37.2p ad=34.2p ps=207.4u pd=186.8u

* TAIL
xm_cascode tail ncas foot vss sg13_hv_nmos w=300u l=0.5u ng=30 as=60p ad=57p ps=332u pd=311.4u    ; three reference cascodes, same density
xm_tail foot nbias vss vss sg13_hv_nmos w=300u l=1u ng=30 as=60p ad=57p ps=332u pd=311.4u    ; three reference units, 3*I_L

.ends bp_stage
