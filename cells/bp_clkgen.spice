.subckt bp_clkgen vddd vss in osc_clk

* COUPLING AND SELF-BIASED STAGE
xcc in x1 cap_cmim w=10u l=10u  ; 150 fF, several times the stage input
xrf y1 x1 vss rhigh w=0.5u l=40u  ; about 110k, corner well below 95 MHz
xmn1 y1 x1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u  ; long channel keeps gain at 1.08 V, -40 C
xmp1 y1 x1 vddd vddd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u

* SECOND GAIN STAGE
* Same devices as the first stage, so it is biased at its own trip point.
xmn2 y2 y1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmp2 y2 y1 vddd vddd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u

* OUTPUT INVERTERS
xmn3 y3 y2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmp3 y3 y2 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmn4 osc_clk y3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmp4 osc_clk y3 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u

* WIRE LOADS
xwin in vss cparasitic c=5f
xwx1 x1 vss cparasitic c=2f
xwy1 y1 vss cparasitic c=3f
xwy2 y2 vss cparasitic c=2f
xwy3 y3 vss cparasitic c=2f
xwclk osc_clk vss cparasitic c=5f
.ends bp_clkgen
