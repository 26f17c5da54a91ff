braidphase calibration with the logic in d_cosim
.include $ROOT/cells/bp_top.spice

* The first trial runs the ring at code 128: 322 MHz at tt and 361 MHz at slow.
.param max_step=50p
.csparam max_step={max_step}

* SUPPLIES
* Every run starts from zero with the supplies ramping, because the ring's operating point
* does not converge at the fast corner.
vvdda vdda 0 pwl(0 0 20n {vdd})
vvddd vddd 0 pwl(0 0 20n {vddd})
vvss vss 0 0

* REFERENCE CURRENT
isink iref_src 0 pwl(0 0 20n 0 30n 20u)
rsink iref_src 0 5meg    ; bench source output resistance
viref iref iref_src 0

* REFERENCE CLOCK, RESET AND START
vref ref_src 0 pulse(0 {vddd} 5n 50p 50p 9.95n 20n)
vrst rst_src 0 pwl(0 0 50n 0 50.05n {vddd})
vstart start_src 0 pwl(0 0 150n 0 150.05n {vddd})
rref ref_src ref_pin 50
rrst rst_src rst_pin 50
rstart start_src start_pin 50
xw_ref ref_pin vss cparasitic c=10f
xw_rst rst_pin vss cparasitic c=10f
xw_start start_pin vss cparasitic c=10f
xbuf_ref ref_b ref_pin vddd vss sg13g2_buf_1
xbuf_rst rst_b rst_pin vddd vss sg13g2_buf_1
xbuf_start start_b start_pin vddd vss sg13g2_buf_1

* CALIBRATION LOGIC
* One threshold at half the logic supply: a band between in_low and in_high reads as unknown, and
* Icarus takes both 0 to x and x to 1 as rising edges, so every clock edge would count twice.
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=20p fall_delay=20p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=30p t_fall=30p
.model engine d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/bp_cal_cosim.vvp"]
ain [osc_clk start_b rst_b ref_b] [d_osc d_start d_rst d_ref] logic_in
acal [d_osc d_start d_rst d_ref] [d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_err d_ready d_kick d_en d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] engine
aout [d_kick d_en d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [kick_l en_l c7_l c6_l c5_l c4_l c3_l c2_l c1_l c0_l] logic_out
aflag [d_err d_ready d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0] [err ready n8 n7 n6 n5 n4 n3 n2 n1 n0] logic_out

* LOGIC OUTPUT DRIVE
* Each logic output reaches bp_top through its cell's output resistance.
rkick kick_l kick 500
ren en_l en 500
rc7 c7_l code7 500
rc6 c6_l code6 500
rc5 c5_l code5 500
rc4 c4_l code4 500
rc3 c3_l code3 500
rc2 c2_l code2 500
rc1 c1_l code1 500
rc0 c0_l code0 500

* SOURCE UNDER TEST
xtop vdda vddd vss iref code7 code6 code5 code4 code3 code2 code1 code0 en kick osc_clk oa_p oa_n ob_p ob_n oc_p oc_n bp_top

* COUNTER INPUT AND MIXER ROUTES
xw_osc osc_clk vss cparasitic c=20f

.control
set num_threads=1
* The bridges and the engine are digital, so the analog truncation tolerance is kept for them.
set xtrtol=7
save v(vddd) v(oa_p) v(oa_n) v(ob_p) v(ob_n) v(oc_p) v(oc_n) v(ready) v(err) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(n8) v(n7) v(n6) v(n5) v(n4) v(n3) v(n2) v(n1) v(n0)
echo "maximum step $&max_step s"
tran 0.1n 6u 0 $&max_step uic
let phase_a = v(oa_p) - v(oa_n)

* READY AND FREQUENCY
meas tran logic_supply find v(vddd) at=200n
let half = logic_supply / 2
meas tran t_ready when v(ready)=$&half rise=1
let from = t_ready + 20n
meas tran t_first when phase_a=0 rise=1 td=$&from
meas tran t_last when phase_a=0 rise=41 td=$&from
let freq_mhz = 40 / (t_last - t_first) / 1e6
let ready_ns = t_ready * 1e9
echo "freq_mhz = $&freq_mhz"
echo "ready_ns = $&ready_ns"

* FIRST TRIAL COUNT
* Measures never take a node's name, because v(n8) would then read the scalar.
* Read while code6 rises, one reference cycle before the next window clears the count.
meas tran t_second when v(code6)=$&half rise=1
let first_read = t_second + 2n
meas tran first8 find v(n8) at=$&first_read
meas tran first7 find v(n7) at=$&first_read
meas tran first6 find v(n6) at=$&first_read
meas tran first5 find v(n5) at=$&first_read
meas tran first4 find v(n4) at=$&first_read
meas tran first3 find v(n3) at=$&first_read
meas tran first2 find v(n2) at=$&first_read
meas tran first1 find v(n1) at=$&first_read
meas tran first0 find v(n0) at=$&first_read
let first_count = 256*(first8 gt half) + 128*(first7 gt half) + 64*(first6 gt half) + 32*(first5 gt half) + 16*(first4 gt half) + 8*(first3 gt half) + 4*(first2 gt half) + 2*(first1 gt half) + (first0 gt half)
echo "first_count = $&first_count"

* FINAL CODE, COUNT AND ERROR FLAG
let final_read = t_ready + 2n
meas tran c7 find v(code7) at=$&final_read
meas tran c6 find v(code6) at=$&final_read
meas tran c5 find v(code5) at=$&final_read
meas tran c4 find v(code4) at=$&final_read
meas tran c3 find v(code3) at=$&final_read
meas tran c2 find v(code2) at=$&final_read
meas tran c1 find v(code1) at=$&final_read
meas tran c0 find v(code0) at=$&final_read
meas tran final8 find v(n8) at=$&final_read
meas tran final7 find v(n7) at=$&final_read
meas tran final6 find v(n6) at=$&final_read
meas tran final5 find v(n5) at=$&final_read
meas tran final4 find v(n4) at=$&final_read
meas tran final3 find v(n3) at=$&final_read
meas tran final2 find v(n2) at=$&final_read
meas tran final1 find v(n1) at=$&final_read
meas tran final0 find v(n0) at=$&final_read
meas tran error_level find v(err) at=$&final_read
let final_code = 128*(c7 gt half) + 64*(c6 gt half) + 32*(c5 gt half) + 16*(c4 gt half) + 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
let final_count = 256*(final8 gt half) + 128*(final7 gt half) + 64*(final6 gt half) + 32*(final5 gt half) + 16*(final4 gt half) + 8*(final3 gt half) + 4*(final2 gt half) + 2*(final1 gt half) + (final0 gt half)
let cal_error = error_level gt half
echo "final_code = $&final_code"
echo "final_count = $&final_count"
echo "cal_error = $&cal_error"

* CALIBRATED PHASES
* Kept in the run folder for the demonstration plot.
let oa = v(oa_p) - v(oa_n)
let ob = v(ob_p) - v(ob_n)
let oc = v(oc_p) - v(oc_n)
set wr_singlescale
set wr_vecnames
wrdata phases.txt oa ob oc
.endc
.end
