* SUPPLIES
vvdda vdda vss {vdd}
vvddd vddd vss {vddd}
vvss vss 0 0

* DUT
xdut vdda vddd vss iref en kick code7 code6 code5 code4 code3 code2 code1 code0 idac ifix en_hv kick_hv bp_dac

* REFERENCE SINK
viref iref nref 0
rref nref nsink 1k
isink nsink vss 20u

* NEXT STAGES
* idac feeds the core's reference and ifix the bias block, as in bp_top, through zero-volt meters.
* They have a supply of their own, so that vvdda carries the DAC's current alone. The core is held
* at rest (hold switches on, no kick), so its bias nets carry their full load and the ring stays still.
vvdda_load vdda_load vss {vdd}
vidac idac idac_load 0
vifix ifix ifix_load 0
xbias vdda_load vss ifix_load icas bbias tbias bp_bias
xcore vdda_load vss idac_load icas vss vss a_p a_n b_p b_n c_p c_n bp_core
xbuffer_reference bbias bbias vss vss sg13_hv_nmos w=12u l=1u ng=2 as=2.2p ad=2.3p ps=14u pd=13u    ; bp_buffer's follower reference
xtails_reference tbias tbias vss vss sg13_hv_nmos w=36u l=3u ng=2 as=12.24p ad=6.84p ps=73.36u pd=36.76u    ; bp_buffer's copy-tail reference
cw_idac idac_load vss 20f    ; bp_top's routes
cw_ifix ifix_load vss 20f
cw_icas icas vss 20f

* RING CORE SWITCH GATES
* The hold and kick switches' gates, as the level shifters see them.
cenhv en_hv vss 30f
ckickhv kick_hv vss 30f

* LOGIC INPUT BUFFERS
* Every input passes a kit buffer as in bp_top, from the deck's own sources through 100 ohm.
ren sen aen 100
rkick skick akick 100
rc7 sc7 ac7 100
rc6 sc6 ac6 100
rc5 sc5 ac5 100
rc4 sc4 ac4 100
rc3 sc3 ac3 100
rc2 sc2 ac2 100
rc1 sc1 ac1 100
rc0 sc0 ac0 100

xben en aen vddd vss sg13g2_buf_1
xbkick kick akick vddd vss sg13g2_buf_1
xb7 code7 ac7 vddd vss sg13g2_buf_1
xb6 code6 ac6 vddd vss sg13g2_buf_1
xb5 code5 ac5 vddd vss sg13g2_buf_1
xb4 code4 ac4 vddd vss sg13g2_buf_1
xb3 code3 ac3 vddd vss sg13g2_buf_1
xb2 code2 ac2 vddd vss sg13g2_buf_1
xb1 code1 ac1 vddd vss sg13g2_buf_1
xb0 code0 ac0 vddd vss sg13g2_buf_1

