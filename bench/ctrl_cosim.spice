* achrun_ctrl for the long whole-channel decks: the synthesised gate netlist runs in Icarus
* inside d_cosim, and every pin passes a kit cell at transistor level. The power deck runs the
* same netlist as kit transistors instead (build/ctrl/achrun_ctrl.spice). The co-simulation
* cannot restart, so a deck runs one transient.

.subckt achrun_ctrl vdd vss clk rst_n trig cmp track track_b rd_en rd_en_b
+ code0 code1 code2 code3 code4 code5 code6 code7 ovf done holder_en

* input pins
xin_clk clk_a clk vdd vss sg13g2_buf_1
xin_rst rst_n_a rst_n vdd vss sg13g2_buf_1
xin_trig trig_a trig vdd vss sg13g2_buf_1
xin_cmp cmp_a cmp vdd vss sg13g2_buf_1
ain [clk_a rst_n_a trig_a cmp_a] [clk_d rst_n_d trig_d cmp_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* the netlist
alogic [clk_d rst_n_d trig_d cmp_d]
+ [track_inv_d track_b_d rd_en_d rd_en_b_inv_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d ovf_d done_d
+ holder_en_inv_d]
+ netlist
.model netlist d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/achrun_ctrl.vvp"] delay=10p

* output pins
aout [track_inv_d track_b_d rd_en_d rd_en_b_inv_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d ovf_d done_d
+ holder_en_inv_d]
+ [track_inv_a track_b_a rd_en_a rd_en_b_inv_a code0_a code1_a code2_a code3_a code4_a code5_a code6_a code7_a ovf_a done_a
+ holder_en_inv_a]
+ to_pins
.model to_pins dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
xout_track track track_inv_a vdd vss sg13g2_inv_2
xout_track_b track_b track_b_a vdd vss sg13g2_buf_2
xout_rd_en rd_en rd_en_a vdd vss sg13g2_buf_2
xout_rd_en_b rd_en_b rd_en_b_inv_a vdd vss sg13g2_inv_2
xout_code0 code0 code0_a vdd vss sg13g2_buf_1
xout_code1 code1 code1_a vdd vss sg13g2_buf_1
xout_code2 code2 code2_a vdd vss sg13g2_buf_1
xout_code3 code3 code3_a vdd vss sg13g2_buf_1
xout_code4 code4 code4_a vdd vss sg13g2_buf_1
xout_code5 code5 code5_a vdd vss sg13g2_buf_1
xout_code6 code6 code6_a vdd vss sg13g2_buf_1
xout_code7 code7 code7_a vdd vss sg13g2_buf_1
xout_ovf ovf ovf_a vdd vss sg13g2_buf_1
xout_done done done_a vdd vss sg13g2_buf_1
xout_holder_en holder_en holder_en_inv_a vdd vss sg13g2_inv_2
.ends achrun_ctrl
