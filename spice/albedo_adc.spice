* d_cosim takes each port's bits msb first, and the ports in declaration order

.subckt albedo_adc vin vref vcm clk rst_n start test_dac
+ test_code9 test_code8 test_code7 test_code6 test_code5 test_code4 test_code3 test_code2 test_code1 test_code0 pd fast
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc ready trim4 trim3 trim2 trim1 trim0
+ vdda vccd vss

* analog
xafe vin vref vcm trk bst rtop rlsb oos clk_cmp bias_pd cmp_en cmp_fast
+ pg9 pg8 pg7 pg6 pg5 pgd ng9 ng8 ng7 ng6 ng5 ngd
+ lb4 lb3 lb2 lb1 lb0 lbt tg4 tg3 tg2 tg1 tg0 tgh
+ dcmp top lsbtop vdda vss albedo_afe

* controller inputs
ain [clk rst_n start test_dac test_code0 test_code1 test_code2 test_code3 test_code4 test_code5 test_code6 test_code7 test_code8 test_code9 pd fast dcmp]
+ [d_clk d_rst_n d_start d_test_dac d_test_code0 d_test_code1 d_test_code2 d_test_code3 d_test_code4 d_test_code5 d_test_code6 d_test_code7 d_test_code8 d_test_code9 d_pd d_fast d_dcmp] albedo_in
.model albedo_in adc_bridge(in_low={0.35*vccd} in_high={0.65*vccd} rise_delay=10p fall_delay=10p)

actrl [d_dcmp d_fast d_pd d_test_code9 d_test_code8 d_test_code7 d_test_code6 d_test_code5 d_test_code4 d_test_code3 d_test_code2 d_test_code1 d_test_code0 d_test_dac d_start d_rst_n d_clk]
+ [d_tg4 d_tg3 d_tg2 d_tg1 d_tg0 d_tgh d_lb4 d_lb3 d_lb2 d_lb1 d_lb0 d_lbt d_ng9 d_ng8 d_ng7 d_ng6 d_ng5 d_ngd d_pg9 d_pg8 d_pg7 d_pg6 d_pg5 d_pgd d_clk_cmp d_oos d_rlsb d_rtop d_bst d_trk
+ d_cmp_fast d_cmp_en d_bias_pd d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_ready d_eoc d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ null albedo_ctrl_model
.model albedo_ctrl_model d_cosim simulation="$ROOT/build/cosim/albedo_ctrl_cosim.so"

* controller outputs with the edges of its output cells
aout [d_trk d_bst d_rtop d_rlsb d_oos d_clk_cmp d_pgd d_pg5 d_pg6 d_pg7 d_pg8 d_pg9 d_ngd d_ng5 d_ng6 d_ng7 d_ng8 d_ng9 d_lbt d_lb0 d_lb1 d_lb2 d_lb3 d_lb4 d_tgh d_tg0 d_tg1 d_tg2 d_tg3 d_tg4 d_bias_pd d_cmp_en d_cmp_fast d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_dout8 d_dout9 d_eoc d_ready d_trim0 d_trim1 d_trim2 d_trim3 d_trim4]
+ [c_trk c_bst c_rtop c_rlsb c_oos c_clk_cmp c_pgd c_pg5 c_pg6 c_pg7 c_pg8 c_pg9 c_ngd c_ng5 c_ng6 c_ng7 c_ng8 c_ng9 c_lbt c_lb0 c_lb1 c_lb2 c_lb3 c_lb4 c_tgh c_tg0 c_tg1 c_tg2 c_tg3 c_tg4 c_bias_pd c_cmp_en c_cmp_fast dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 eoc ready trim0 trim1 trim2 trim3 trim4] albedo_out
.model albedo_out dac_bridge(out_low=0 out_high={vccd} t_rise=100p t_fall=100p)

* kit buffers on vccd drive the analog blocks
xbuf_trk c_trk vss vss vccd vccd trk sky130_fd_sc_hd__buf_2
xbuf_bst c_bst vss vss vccd vccd bst sky130_fd_sc_hd__buf_2
xbuf_rtop c_rtop vss vss vccd vccd rtop sky130_fd_sc_hd__buf_2
xbuf_rlsb c_rlsb vss vss vccd vccd rlsb sky130_fd_sc_hd__buf_2
xbuf_oos c_oos vss vss vccd vccd oos sky130_fd_sc_hd__buf_2
xbuf_clk_cmp c_clk_cmp vss vss vccd vccd clk_cmp sky130_fd_sc_hd__buf_2
xbuf_pgd c_pgd vss vss vccd vccd pgd sky130_fd_sc_hd__buf_2
xbuf_pg5 c_pg5 vss vss vccd vccd pg5 sky130_fd_sc_hd__buf_2
xbuf_pg6 c_pg6 vss vss vccd vccd pg6 sky130_fd_sc_hd__buf_2
xbuf_pg7 c_pg7 vss vss vccd vccd pg7 sky130_fd_sc_hd__buf_2
xbuf_pg8 c_pg8 vss vss vccd vccd pg8 sky130_fd_sc_hd__buf_2
xbuf_pg9 c_pg9 vss vss vccd vccd pg9 sky130_fd_sc_hd__buf_2
xbuf_ngd c_ngd vss vss vccd vccd ngd sky130_fd_sc_hd__buf_2
xbuf_ng5 c_ng5 vss vss vccd vccd ng5 sky130_fd_sc_hd__buf_2
xbuf_ng6 c_ng6 vss vss vccd vccd ng6 sky130_fd_sc_hd__buf_2
xbuf_ng7 c_ng7 vss vss vccd vccd ng7 sky130_fd_sc_hd__buf_2
xbuf_ng8 c_ng8 vss vss vccd vccd ng8 sky130_fd_sc_hd__buf_2
xbuf_ng9 c_ng9 vss vss vccd vccd ng9 sky130_fd_sc_hd__buf_2
xbuf_lbt c_lbt vss vss vccd vccd lbt sky130_fd_sc_hd__buf_2
xbuf_lb0 c_lb0 vss vss vccd vccd lb0 sky130_fd_sc_hd__buf_2
xbuf_lb1 c_lb1 vss vss vccd vccd lb1 sky130_fd_sc_hd__buf_2
xbuf_lb2 c_lb2 vss vss vccd vccd lb2 sky130_fd_sc_hd__buf_2
xbuf_lb3 c_lb3 vss vss vccd vccd lb3 sky130_fd_sc_hd__buf_2
xbuf_lb4 c_lb4 vss vss vccd vccd lb4 sky130_fd_sc_hd__buf_2
xbuf_tgh c_tgh vss vss vccd vccd tgh sky130_fd_sc_hd__buf_2
xbuf_tg0 c_tg0 vss vss vccd vccd tg0 sky130_fd_sc_hd__buf_2
xbuf_tg1 c_tg1 vss vss vccd vccd tg1 sky130_fd_sc_hd__buf_2
xbuf_tg2 c_tg2 vss vss vccd vccd tg2 sky130_fd_sc_hd__buf_2
xbuf_tg3 c_tg3 vss vss vccd vccd tg3 sky130_fd_sc_hd__buf_2
xbuf_tg4 c_tg4 vss vss vccd vccd tg4 sky130_fd_sc_hd__buf_2
xbuf_bias_pd c_bias_pd vss vss vccd vccd bias_pd sky130_fd_sc_hd__buf_2
xbuf_cmp_en c_cmp_en vss vss vccd vccd cmp_en sky130_fd_sc_hd__buf_2
xbuf_cmp_fast c_cmp_fast vss vss vccd vccd cmp_fast sky130_fd_sc_hd__buf_2
.ends
