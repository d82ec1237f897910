.subckt seq vdd vss clk en start test
+ w0_2 w0_1 w0_0 w1_2 w1_1 w1_0 w2_2 w2_1 w2_0 w3_2 w3_1 w3_0 w4_2 w4_1 w4_0 w5_2 w5_1 w5_0 w6_2 w6_1 w6_0 w7_2 w7_1 w7_0 w8_2 w8_1 w8_0
+ ready valid err hold_b az sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 take xfer xp_b xn_b samp strobe_b clr_b

aadc [clk en start test w0_2 w0_1 w0_0 w1_2 w1_1 w1_0 w2_2 w2_1 w2_0 w3_2 w3_1 w3_0 w4_2 w4_1 w4_0 w5_2 w5_1 w5_0 w6_2 w6_1 w6_0 w7_2 w7_1 w7_0 w8_2 w8_1 w8_0]
+ [d_clk d_en d_start d_test d_w0_2 d_w0_1 d_w0_0 d_w1_2 d_w1_1 d_w1_0 d_w2_2 d_w2_1 d_w2_0 d_w3_2 d_w3_1 d_w3_0 d_w4_2 d_w4_1 d_w4_0 d_w5_2 d_w5_1 d_w5_0 d_w6_2 d_w6_1 d_w6_0 d_w7_2 d_w7_1 d_w7_0 d_w8_2 d_w8_1 d_w8_0] to_logic
* one threshold: a band between in_low and in_high gives x, which Icarus takes as a second edge
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)

aseq [d_clk d_en d_start d_test d_w0_2 d_w0_1 d_w0_0 d_w1_2 d_w1_1 d_w1_0 d_w2_2 d_w2_1 d_w2_0 d_w3_2 d_w3_1 d_w3_0 d_w4_2 d_w4_1 d_w4_0 d_w5_2 d_w5_1 d_w5_0 d_w6_2 d_w6_1 d_w6_0 d_w7_2 d_w7_1 d_w7_0 d_w8_2 d_w8_1 d_w8_0]
+ [d_ready d_valid d_err d_hold_b d_az d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_take d_xfer d_xp_b d_xn_b d_samp d_strobe_b d_clr_b] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq.vvp"] delay=500p

* 150 ps edges, as a kit cell gives them into the drive block's inputs
adac [d_ready d_valid d_err d_hold_b d_az d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_take d_xfer d_xp_b d_xn_b d_samp d_strobe_b d_clr_b]
+ [ready valid err hold_b az sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 take xfer xp_b xn_b samp strobe_b clr_b] to_volts
.model to_volts dac_bridge(out_low=0 out_high={vdd} t_rise=150p t_fall=150p)

* rail load of the cells on vdds
crail vdd vss 1.5p
.ends seq
