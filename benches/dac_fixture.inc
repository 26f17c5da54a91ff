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

* BIAS BLOCK INPUT LOADS
* Stand-ins for the bias block's input diodes and the mirror gates hanging on them.
vidac idac nidac 0
xnidac nidac nidac vss vss sg13_hv_nmos w=40u l=0.5u ng=8 as=13.6p ad=13.6p ps=88u pd=88u
cidac nidac vss 300f
vifix ifix nifix 0
xnifix nifix nifix vss vss sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
cifix nifix vss 100f

* RING CORE SWITCH GATES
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

