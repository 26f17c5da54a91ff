.subckt bp_dac vdda vddd vss iref en kick code7 code6 code5 code4 code3 code2 code1 code0 idac ifix en_hv kick_hv

* LEVEL SHIFTER
* hi follows in at vdda levels and lo is its complement. The latch pulls down fast and pulls up slowly,
* so hi is fast on its rising edge and lo on its rising edge, and the falling edges lag by the pull-up.
.subckt bp_dac_shift vdda vddd vss in hi lo drive=1
xpi inb in vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ complement on vddd
xni inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

xna na in vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ 37 uA/um at 1.08 V, -40 C, ss
xnb nb inb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpa na nb vdda vdda sg13_hv_pmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ weak enough for the NMOS to win at slow
xpb nb na vdda vdda sg13_hv_pmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

xph hi na vdda vdda sg13_hv_pmos w={2u * drive} l=0.4u ng=1 as={0.68p * drive} ad={0.68p * drive} ps={0.68u + 4u * drive} pd={0.68u + 4u * drive}    $ 30 fF in under 1 ns at drive 1
xnh hi na vss vss sg13_hv_nmos w={1u * drive} l=0.45u ng=1 as={0.34p * drive} ad={0.34p * drive} ps={0.68u + 2u * drive} pd={0.68u + 2u * drive}
xpl lo nb vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnl lo nb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xcinb inb vss cparasitic c=1f
xcna na vss cparasitic c=1.5f
xcnb nb vss cparasitic c=1.5f
xchi hi vss cparasitic c=2f
xclo lo vss cparasitic c=2f
.ends bp_dac_shift

* STEERED BIT
* n unit sources, each 1 uA (iref/20). The switch gates come from the fast-falling outputs, so the
* newly selected path turns on before the old one turns off, and the cascode never starves.
.subckt bp_dac_bit vdda vddd vss pref pcas code idac n=1
xls vdda vddd vss code hi lo bp_dac_shift

xpo sel hi vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ drives up to 80 fF of switch gate
xno sel hi vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd dump lo vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnd dump lo vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xm src pref vdda vdda sg13_hv_pmos w={n*1u} l=2u ng={n} as={n*0.3p} ad={n*0.3p} ps={n*2.6u} pd={n*2.6u}     $ unit 1u/2u, 2 um2 for the DNL budget
xc tap pcas src vdda sg13_hv_pmos w={n*1u} l=1u ng={n} as={n*0.3p} ad={n*0.3p} ps={n*2.6u} pd={n*2.6u}      $ cascode, same density as its bias diode
xso idac sel tap vdda sg13_hv_pmos w={n*0.3u} l=0.45u ng={max(1,floor(n/4))} as={n*0.09p} ad={n*0.09p} ps={n*0.6u+1.2u} pd={n*0.6u+1.2u}     $ steering pair, scaled with the bit
xsd vss dump tap vdda sg13_hv_pmos w={n*0.3u} l=0.45u ng={max(1,floor(n/4))} as={n*0.09p} ad={n*0.09p} ps={n*0.6u+1.2u} pd={n*0.6u+1.2u}

xcsel sel vss cparasitic c={2f+n*0.1f}
xcdump dump vss cparasitic c={2f+n*0.1f}
xcsrc src vss cparasitic c={1f+n*0.05f}
xctap tap vss cparasitic c={1f+n*0.05f}
.ends bp_dac_bit

* REFERENCE
xref iref iref vdda vdda sg13_hv_pmos w=20u l=2u ng=20 as=6p ad=6p ps=52u pd=52u        $ 20 units, so one unit is iref/20

* CASCODE BIAS
* Two stacked diodes put pcas at vdda - Vsg(unit) - Vsg(cascode), so every unit source sits at its own
* Vds = Vsg, exactly as the reference diode does.
xbcp bn iref vdda vdda sg13_hv_pmos w=5u l=2u ng=5 as=1.5p ad=1.5p ps=13u pd=13u           $ 5 uA copy for the NMOS sink
xbnd bn bn vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbns pcas bn vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbd1 bd bd vdda vdda sg13_hv_pmos w=5u l=2u ng=5 as=1.5p ad=1.5p ps=13u pd=13u             $ unit density, gives Vsg of the sources
xbd2 pcas pcas bd vdda sg13_hv_pmos w=5u l=1u ng=5 as=1.5p ad=1.5p ps=13u pd=13u           $ cascode density and body

* FIXED BASE
xbm bsrc iref vdda vdda sg13_hv_pmos w=64u l=2u ng=64 as=19.2p ad=19.2p ps=166.4u pd=166.4u     $ 64 units
xbc idac pcas bsrc vdda sg13_hv_pmos w=64u l=1u ng=64 as=19.2p ad=19.2p ps=166.4u pd=166.4u

* IFIX
xfm fsrc iref vdda vdda sg13_hv_pmos w=20u l=2u ng=20 as=6p ad=6p ps=52u pd=52u         $ 20 units, 20 uA
xfc ifix pcas fsrc vdda sg13_hv_pmos w=20u l=1u ng=20 as=6p ad=6p ps=52u pd=52u

* BITS
x7 vdda vddd vss iref pcas code7 idac bp_dac_bit n=128
x6 vdda vddd vss iref pcas code6 idac bp_dac_bit n=64
x5 vdda vddd vss iref pcas code5 idac bp_dac_bit n=32
x4 vdda vddd vss iref pcas code4 idac bp_dac_bit n=16
x3 vdda vddd vss iref pcas code3 idac bp_dac_bit n=8
x2 vdda vddd vss iref pcas code2 idac bp_dac_bit n=4
x1 vdda vddd vss iref pcas code1 idac bp_dac_bit n=2
x0 vdda vddd vss iref pcas code0 idac bp_dac_bit n=1

* ENABLE AND KICK
xlen vdda vddd vss en en_hv en_lo bp_dac_shift drive=2    $ three hold-switch gates; 0.9 and 0.7 ns edges at slow, 1.5 and 1.2 ns at drive 1
xlkick vdda vddd vss kick kick_hv kick_lo bp_dac_shift

* WIRE LOADS
xciref iref vss cparasitic c=40f
xcpcas pcas vss cparasitic c=30f
xcidac idac vss cparasitic c=40f
xcifix ifix vss cparasitic c=20f
xcbn bn vss cparasitic c=2f
xcbd bd vss cparasitic c=2f
xcbsrc bsrc vss cparasitic c=5f
xcfsrc fsrc vss cparasitic c=3f
xcen en vss cparasitic c=3f
xckick kick vss cparasitic c=3f
xcenhv en_hv vss cparasitic c=10f
xckickhv kick_hv vss cparasitic c=10f
xcenlo en_lo vss cparasitic c=1f
xckicklo kick_lo vss cparasitic c=1f
xcc7 code7 vss cparasitic c=3f
xcc6 code6 vss cparasitic c=3f
xcc5 code5 vss cparasitic c=3f
xcc4 code4 vss cparasitic c=3f
xcc3 code3 vss cparasitic c=3f
xcc2 code2 vss cparasitic c=3f
xcc1 code1 vss cparasitic c=3f
xcc0 code0 vss cparasitic c=3f
.ends bp_dac
