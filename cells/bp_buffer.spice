.subckt bp_buffer vdda vss bbias tbias a_p a_n b_p b_n c_p c_n oa_p oa_n ob_p ob_n oc_p oc_n

* BIAS REFERENCE
* Unit finger is 6u/1u on every follower sink so that the mirror ratios are finger counts.
xmref bbias bbias vss vss sg13_hv_nmos w=12u l=1u ng=2 as=2.2p ad=2.3p ps=14u pd=13u  ; 25 uA at 2 uA/um keeps Vdsat low

* EMITTER FOLLOWERS
xqfa_p fcol a_p oa_p vss npn13G2 Nx=1 selft=0  ; one unit keeps the core's load small
xqfa_n fcol a_n oa_n vss npn13G2 Nx=1 selft=0
xqfb_p fcol b_p ob_p vss npn13G2 Nx=1 selft=0
xqfb_n fcol b_n ob_n vss npn13G2 Nx=1 selft=0
xqfc_p fcol c_p oc_p vss npn13G2 Nx=1 selft=0
xqfc_n fcol c_n oc_n vss npn13G2 Nx=1 selft=0

* Shared collector diode
xqcol vdda vdda fcol vss npn13G2 Nx=10 selft=0  ; 1.5 mA at 0.15 mA per unit, VBE just under the followers

* FOLLOWER SINKS
xmsa_p oa_p bbias vss vss sg13_hv_nmos w=120u l=1u ng=20 as=23p ad=23p ps=168u pd=160u  ; 10x reference, 0.25 mA
xmsa_n oa_n bbias vss vss sg13_hv_nmos w=120u l=1u ng=20 as=23p ad=23p ps=168u pd=160u
xmsb_p ob_p bbias vss vss sg13_hv_nmos w=120u l=1u ng=20 as=23p ad=23p ps=168u pd=160u
xmsb_n ob_n bbias vss vss sg13_hv_nmos w=120u l=1u ng=20 as=23p ad=23p ps=168u pd=160u
xmsc_p oc_p bbias vss vss sg13_hv_nmos w=120u l=1u ng=20 as=23p ad=23p ps=168u pd=160u
xmsc_n oc_n bbias vss vss sg13_hv_nmos w=120u l=1u ng=20 as=23p ad=23p ps=168u pd=160u

* MIXER-INPUT COPIES
xqma_p mca_n oa_p ta vss npn13G2 Nx=1 selft=0  ; 0.15 mA per side
xqma_n mca_p oa_n ta vss npn13G2 Nx=1 selft=0
xqmb_p mcb_n ob_p tb vss npn13G2 Nx=1 selft=0
xqmb_n mcb_p ob_n tb vss npn13G2 Nx=1 selft=0
xqmc_p mcc_n oc_p tc vss npn13G2 Nx=1 selft=0
xqmc_n mcc_p oc_n tc vss npn13G2 Nx=1 selft=0

* Stacked collector diodes
xqda_p1 vdda vdda mda_p vss npn13G2 Nx=2 selft=0  ; two units so the pair keeps some Vce
xqda_p2 mda_p mda_p mca_p vss npn13G2 Nx=2 selft=0
xqda_n1 vdda vdda mda_n vss npn13G2 Nx=2 selft=0
xqda_n2 mda_n mda_n mca_n vss npn13G2 Nx=2 selft=0
xqdb_p1 vdda vdda mdb_p vss npn13G2 Nx=2 selft=0
xqdb_p2 mdb_p mdb_p mcb_p vss npn13G2 Nx=2 selft=0
xqdb_n1 vdda vdda mdb_n vss npn13G2 Nx=2 selft=0
xqdb_n2 mdb_n mdb_n mcb_n vss npn13G2 Nx=2 selft=0
xqdc_p1 vdda vdda mdc_p vss npn13G2 Nx=2 selft=0
xqdc_p2 mdc_p mdc_p mcc_p vss npn13G2 Nx=2 selft=0
xqdc_n1 vdda vdda mdc_n vss npn13G2 Nx=2 selft=0
xqdc_n2 mdc_n mdc_n mcc_n vss npn13G2 Nx=2 selft=0

* Tails
* The tail node sits at vdda - 3 VBE, 0.38 V at slow and 1.5 V at fast, against about 0.8 V on the
* reference diode. The tails and their own reference are 3 um long so that this difference moves
* the copies by under 3%. They have a line of their own because the follower sinks on the same
* gates would take over 1 us to charge from 25 uA.
xmtref tbias tbias vss vss sg13_hv_nmos w=36u l=3u ng=2 as=12.24p ad=6.84p ps=73.36u pd=36.76u  ; 25 uA
xmta ta tbias vss vss sg13_hv_nmos w=432u l=3u ng=24 as=87.48p ad=82.08p ps=477.72u pd=441.12u  ; 12x reference, 0.3 mA
xmtb tb tbias vss vss sg13_hv_nmos w=432u l=3u ng=24 as=87.48p ad=82.08p ps=477.72u pd=441.12u
xmtc tc tbias vss vss sg13_hv_nmos w=432u l=3u ng=24 as=87.48p ad=82.08p ps=477.72u pd=441.12u

* CLOCK TAP DUMMIES
* Each copies the clock tap's route, coupling capacitor and the input load behind it.
xcdoa_n oa_n dna_n cap_cmim w=10u l=10u  ; same as the tap's coupling capacitor
xcdob_p ob_p dnb_p cap_cmim w=10u l=10u
xcdob_n ob_n dnb_n cap_cmim w=10u l=10u
xcdoc_p oc_p dnc_p cap_cmim w=10u l=10u
xcdoc_n oc_n dnc_n cap_cmim w=10u l=10u
xcloa_n dna_n vss cap_cmim w=3u l=3u  ; under the 7 um default, so that with the resistor it loads like the tap stage (18 to 27 fF)
xclob_p dnb_p vss cap_cmim w=3u l=3u
xclob_n dnb_n vss cap_cmim w=3u l=3u
xcloc_p dnc_p vss cap_cmim w=3u l=3u
xcloc_n dnc_n vss cap_cmim w=3u l=3u
xrloa_n dna_n vss vss rhigh w=0.5u l=8u  ; tap input conductance
xrlob_p dnb_p vss vss rhigh w=0.5u l=8u
xrlob_n dnb_n vss vss rhigh w=0.5u l=8u
xrloc_p dnc_p vss vss rhigh w=0.5u l=8u
xrloc_n dnc_n vss vss rhigh w=0.5u l=8u

* WIRE LOADS
xwbbias bbias vss cparasitic c=20f  ; gate line along the six follower sinks
xwtbias tbias vss cparasitic c=10f
xwfcol fcol vdda cparasitic c=15f  ; spans the six followers
xwa_p a_p vss cparasitic c=3f
xwa_n a_n vss cparasitic c=3f
xwb_p b_p vss cparasitic c=3f
xwb_n b_n vss cparasitic c=3f
xwc_p c_p vss cparasitic c=3f
xwc_n c_n vss cparasitic c=3f
xwoa_p oa_p vss cparasitic c=8f
xwoa_n oa_n vss cparasitic c=8f
xwob_p ob_p vss cparasitic c=8f
xwob_n ob_n vss cparasitic c=8f
xwoc_p oc_p vss cparasitic c=8f
xwoc_n oc_n vss cparasitic c=8f
xwta ta vss cparasitic c=3f
xwtb tb vss cparasitic c=3f
xwtc tc vss cparasitic c=3f
xwmca_p mca_p vss cparasitic c=2f
xwmca_n mca_n vss cparasitic c=2f
xwmcb_p mcb_p vss cparasitic c=2f
xwmcb_n mcb_n vss cparasitic c=2f
xwmcc_p mcc_p vss cparasitic c=2f
xwmcc_n mcc_n vss cparasitic c=2f
xwmda_p mda_p vss cparasitic c=1f
xwmda_n mda_n vss cparasitic c=1f
xwmdb_p mdb_p vss cparasitic c=1f
xwmdb_n mdb_n vss cparasitic c=1f
xwmdc_p mdc_p vss cparasitic c=1f
xwmdc_n mdc_n vss cparasitic c=1f
xwtoa_n oa_n vss cparasitic c=5f  ; same as the route into the clock tap
xwtob_p ob_p vss cparasitic c=5f
xwtob_n ob_n vss cparasitic c=5f
xwtoc_p oc_p vss cparasitic c=5f
xwtoc_n oc_n vss cparasitic c=5f
xwdna_n dna_n vss cparasitic c=2f
xwdnb_p dnb_p vss cparasitic c=2f
xwdnb_n dnb_n vss cparasitic c=2f
xwdnc_p dnc_p vss cparasitic c=2f
xwdnc_n dnc_n vss cparasitic c=2f
.ends bp_buffer
