* logic vectors, top bit first: in = clk rst_n cmp, out = code5..code0 half integrate ramp_reset trim_en precharge done

* input buffer: cmp is the one input that comes from the analog macro; clk and rst_n come from the
* SoC's logic and reach the bridge straight from the bench's sources, whose resistors give real edges
xtrim_in_cmp trim_cmp_buf cmp vdd 0 sg13g2_buf_1

* one threshold, so a slow edge gives no unknown state (a clock through x counts twice)
atrim_adc [clk rst_n trim_cmp_buf] [trim_clk_d trim_rst_n_d trim_cmp_d] trim_adc
.model trim_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* logic
atrim_logic [trim_clk_d trim_rst_n_d trim_cmp_d]
+ [trim_code5_d trim_code4_d trim_code3_d trim_code2_d trim_code1_d trim_code0_d
+  trim_half_d trim_integrate_d trim_ramp_reset_d trim_trim_en_d trim_precharge_d trim_done_d]
+ trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/gatlog_trim.vvp"] delay=1n

* output bridges
atrim_dac
+ [trim_code5_d trim_code4_d trim_code3_d trim_code2_d trim_code1_d trim_code0_d
+  trim_half_d trim_integrate_d trim_ramp_reset_d trim_trim_en_d trim_precharge_d trim_done_d]
+ [trim_code5_a trim_code4_a trim_code3_a trim_code2_a trim_code1_a trim_code0_a
+  trim_half_a trim_integrate_a trim_ramp_reset_a trim_trim_en_a trim_precharge_a trim_done_a]
+ trim_dac
.model trim_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-12
+ t_rise=1n t_fall=1n

* output buffers
xtrim_out_code5 code5 trim_code5_a vdd 0 sg13g2_buf_1
xtrim_out_code4 code4 trim_code4_a vdd 0 sg13g2_buf_1
xtrim_out_code3 code3 trim_code3_a vdd 0 sg13g2_buf_1
xtrim_out_code2 code2 trim_code2_a vdd 0 sg13g2_buf_1
xtrim_out_code1 code1 trim_code1_a vdd 0 sg13g2_buf_1
xtrim_out_code0 code0 trim_code0_a vdd 0 sg13g2_buf_1
xtrim_out_half half trim_half_a vdd 0 sg13g2_buf_1
xtrim_out_integrate integrate trim_integrate_a vdd 0 sg13g2_buf_1
xtrim_out_ramp_reset ramp_reset trim_ramp_reset_a vdd 0 sg13g2_buf_1
xtrim_out_trim_en trim_en trim_trim_en_a vdd 0 sg13g2_buf_1
xtrim_out_precharge precharge trim_precharge_a vdd 0 sg13g2_buf_1
xtrim_out_done done trim_done_a vdd 0 sg13g2_buf_1
