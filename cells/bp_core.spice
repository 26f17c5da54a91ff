.subckt bp_core vdda vss idac icas en_hv kick_hv a_p a_n b_p b_n c_p c_n

* BIAS REFERENCES
* idac and icas arrive as currents, so every mirror's reference shares its copies' supply.
xref vdda vss idac icas nbias pbias kbias bp_ref

* RING
* Closed straight, C driving A, so the DC loop gain is about -16 and the ring cannot latch.
xstage_a vdda vss nbias icas pbias c_p c_n a_p a_n bp_stage
xstage_b vdda vss nbias icas pbias a_p a_n b_p b_n bp_stage
xstage_c vdda vss nbias icas pbias b_p b_n c_p c_n bp_stage

* END DUMMIES
* One at each end of each stage's bipolar row, every terminal on vdda.
xq_dummy_a_left vdda vdda vdda vss npn13G2 Nx=1 selft=0
xq_dummy_a_right vdda vdda vdda vss npn13G2 Nx=1 selft=0
xq_dummy_b_left vdda vdda vdda vss npn13G2 Nx=1 selft=0
xq_dummy_b_right vdda vdda vdda vss npn13G2 Nx=1 selft=0
xq_dummy_c_left vdda vdda vdda vss npn13G2 Nx=1 selft=0
xq_dummy_c_right vdda vdda vdda vss npn13G2 Nx=1 selft=0

* STAGE CAPACITORS
xc_a_p a_p vdda cap_cmim w=39.9u l=39.9u    ; 2.4 pF, centres the range between the crossings
xc_a_n a_n vdda cap_cmim w=39.9u l=39.9u
xc_b_p b_p vdda cap_cmim w=39.9u l=39.9u
xc_b_n b_n vdda cap_cmim w=39.9u l=39.9u
xc_c_p c_p vdda cap_cmim w=39.9u l=39.9u
xc_c_n c_n vdda cap_cmim w=39.9u l=39.9u

* HOLD SWITCHES
* One across each stage's outputs, on while en_hv is low. Against the loads' 2/gm of 219 ohm at slow,
* code 255, a held stage keeps a gain of 1.35 and the held loop 0.31, so the ring rests at any code.
xm_hold_a a_p en_hv a_n vdda sg13_hv_pmos w=40u l=0.45u ng=4 as=6.8p ad=6.8p ps=46.8u pd=46.8u    ; 257 ohm at slow, 199 ohm at tt
xm_hold_b b_p en_hv b_n vdda sg13_hv_pmos w=40u l=0.45u ng=4 as=6.8p ad=6.8p ps=46.8u pd=46.8u
xm_hold_c c_p en_hv c_n vdda sg13_hv_pmos w=40u l=0.45u ng=4 as=6.8p ad=6.8p ps=46.8u pd=46.8u

* KICK SINK
xm_kick_switch a_p kick_hv kick_a_p vss sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u    ; small drain load on a_p
xm_kick_mirror kick_a_p kbias vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u    ; copies the kbias diode, 0.225 I_L

* KICK DUMMIES
xm_kick_switch_an a_n vss kick_a_n vss sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xm_kick_mirror_an kick_a_n kbias vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm_kick_switch_bp b_p vss kick_b_p vss sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xm_kick_mirror_bp kick_b_p kbias vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm_kick_switch_bn b_n vss kick_b_n vss sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xm_kick_mirror_bn kick_b_n kbias vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm_kick_switch_cp c_p vss kick_c_p vss sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xm_kick_mirror_cp kick_c_p kbias vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm_kick_switch_cn c_n vss kick_c_n vss sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xm_kick_mirror_cn kick_c_n kbias vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

.ends bp_core
