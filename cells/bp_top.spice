.subckt bp_top vdda vddd vss iref code7 code6 code5 code4 code3 code2 code1 code0 en kick osc_clk oa_p oa_n ob_p ob_n oc_p oc_n

* LOGIC INPUT BUFFERS
xbuf_code7 code7_b code7 vddd vss sg13g2_buf_1
xbuf_code6 code6_b code6 vddd vss sg13g2_buf_1
xbuf_code5 code5_b code5 vddd vss sg13g2_buf_1
xbuf_code4 code4_b code4 vddd vss sg13g2_buf_1
xbuf_code3 code3_b code3 vddd vss sg13g2_buf_1
xbuf_code2 code2_b code2 vddd vss sg13g2_buf_1
xbuf_code1 code1_b code1 vddd vss sg13g2_buf_1
xbuf_code0 code0_b code0 vddd vss sg13g2_buf_1
xbuf_en en_b en vddd vss sg13g2_buf_1
xbuf_kick kick_b kick vddd vss sg13g2_buf_1

* BLOCKS
xdac vdda vddd vss iref en_b kick_b code7_b code6_b code5_b code4_b code3_b code2_b code1_b code0_b idac ifix en_hv kick_hv bp_dac
xbias vdda vss ifix icas bbias tbias bp_bias
xcore vdda vss idac icas en_hv kick_hv a_p a_n b_p b_n c_p c_n bp_core
xbuffer vdda vss bbias tbias a_p a_n b_p b_n c_p c_n oa_p oa_n ob_p ob_n oc_p oc_n bp_buffer
xclock vddd vss oa_p clk_raw bp_clkgen

* CLOCK OUTPUT BUFFER
xbuf_clk osc_clk clk_raw vddd vss sg13g2_buf_2    ; drives the route to the counter's toggle flop

* WIRE LOADS
xw_idac idac vss cparasitic c=20f
xw_ifix ifix vss cparasitic c=20f
xw_icas icas vss cparasitic c=20f
xw_bbias bbias vss cparasitic c=20f
xw_tbias tbias vss cparasitic c=20f
xw_clk_raw clk_raw vss cparasitic c=3f
xw_code7 code7_b vss cparasitic c=10f    ; logic-to-analog route
xw_code6 code6_b vss cparasitic c=10f
xw_code5 code5_b vss cparasitic c=10f
xw_code4 code4_b vss cparasitic c=10f
xw_code3 code3_b vss cparasitic c=10f
xw_code2 code2_b vss cparasitic c=10f
xw_code1 code1_b vss cparasitic c=10f
xw_code0 code0_b vss cparasitic c=10f
xw_en en_b vss cparasitic c=10f
xw_kick kick_b vss cparasitic c=10f

.ends bp_top
