* What bp_dac, bp_bias and bp_buffer present to the core, from the same kit devices and sizes:
* idac from cascoded 1u/2u PMOS units as in the DAC, icas through the bias block's fixed-current
* mirrors, en_hv and kick_hv from hv inverters sized as the DAC's level-shifter outputs (en's at
* drive 2), and the buffer's followers with their sinks and shared collector diode on the ring nets.
.subckt core_feed vdda vss iref en kick idac icas en_hv kick_hv a_p a_n b_p b_n c_p c_n params: units=64

* REFERENCE AND CASCODE BIAS
xref iref iref vdda vdda sg13_hv_pmos w=20u l=2u ng=20 as=6p ad=6p ps=52u pd=52u
xbcp bn iref vdda vdda sg13_hv_pmos w=5u l=2u ng=5 as=1.5p ad=1.5p ps=13u pd=13u
xbnd bn bn vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbns pcas bn vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbd1 bd bd vdda vdda sg13_hv_pmos w=5u l=2u ng=5 as=1.5p ad=1.5p ps=13u pd=13u
xbd2 pcas pcas bd vdda sg13_hv_pmos w=5u l=1u ng=5 as=1.5p ad=1.5p ps=13u pd=13u

* IDAC
xm src iref vdda vdda sg13_hv_pmos w={units * 1u} l=2u ng={units} as={units * 0.3p} ad={units * 0.3p} ps={units * 2.6u} pd={units * 2.6u}
xc idac pcas src vdda sg13_hv_pmos w={units * 1u} l=1u ng={units} as={units * 0.3p} ad={units * 0.3p} ps={units * 2.6u} pd={units * 2.6u}

* IFIX AND ICAS
xfm fsrc iref vdda vdda sg13_hv_pmos w=20u l=2u ng=20 as=6p ad=6p ps=52u pd=52u
xfc ifix pcas fsrc vdda sg13_hv_pmos w=20u l=1u ng=20 as=6p ad=6p ps=52u pd=52u
xm_fix ifix ifix vss vss sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm_fix_copy pfix ifix vss vss sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm_fix_source pfix pfix vdda vdda sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm_cascode_source icas pfix vdda vdda sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm_buffer bbias pfix vdda vdda sg13_hv_pmos w=25u l=2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u

* EN AND KICK DRIVERS
xpe1 en_b en vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xne1 en_b en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpe2 en_hv en_b vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xne2 en_hv en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpk1 kick_b kick vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnk1 kick_b kick vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpk2 kick_hv kick_b vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnk2 kick_hv kick_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cen en_hv vss 10f    ; the DAC's route to the core
ckick kick_hv vss 10f

* BUFFER FOLLOWERS
xmref bbias bbias vss vss sg13_hv_nmos w=12u l=1u ng=2 as=2.2p ad=2.3p ps=14u pd=13u
xqcol vdda vdda fcol vss npn13G2 Nx=10 selft=0
xqfa_p fcol a_p oa_p vss npn13G2 Nx=1 selft=0
xqfa_n fcol a_n oa_n vss npn13G2 Nx=1 selft=0
xqfb_p fcol b_p ob_p vss npn13G2 Nx=1 selft=0
xqfb_n fcol b_n ob_n vss npn13G2 Nx=1 selft=0
xqfc_p fcol c_p oc_p vss npn13G2 Nx=1 selft=0
xqfc_n fcol c_n oc_n vss npn13G2 Nx=1 selft=0
xmsa_p oa_p bbias vss vss sg13_hv_nmos w=120u l=1u ng=20 as=23p ad=23p ps=168u pd=160u
xmsa_n oa_n bbias vss vss sg13_hv_nmos w=120u l=1u ng=20 as=23p ad=23p ps=168u pd=160u
xmsb_p ob_p bbias vss vss sg13_hv_nmos w=120u l=1u ng=20 as=23p ad=23p ps=168u pd=160u
xmsb_n ob_n bbias vss vss sg13_hv_nmos w=120u l=1u ng=20 as=23p ad=23p ps=168u pd=160u
xmsc_p oc_p bbias vss vss sg13_hv_nmos w=120u l=1u ng=20 as=23p ad=23p ps=168u pd=160u
xmsc_n oc_n bbias vss vss sg13_hv_nmos w=120u l=1u ng=20 as=23p ad=23p ps=168u pd=160u
.ends core_feed
