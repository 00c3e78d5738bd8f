# Datasheet runs: written by make plots on commit 75748a8

model at tt

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model against transistors, code for 8 fC | at most 3 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Model integral nonlinearity over 0 to 16 fC, stretch goal | at most 0.5 | 0.15283 | LSB | tt | 0.15283 | 0.15283 | met on the schematic (stretch) |
| The model's code span for 16 fC above its 0 fC code | at least 150, at most 210 | 182 | codes | tt | 182 | 182 | met on the schematic |
| The model's overflow flag for 16 fC | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Model against transistors, hold node as the sink starts for 8 fC | at least -0.5, at most 0.5 | -0.2073 | LSB | tt | -0.2073 | -0.2073 | met on the schematic |
| Model against transistors, hold node as the comparator falls after 8 fC | at least -0.3, at most 0.3 | -0.078526 | LSB | tt | -0.078526 | -0.078526 | met on the schematic |
| Model against transistors, count from the sink's start to the comparator's fall for 8 fC | at least -1, at most 1 | -0.36391 | LSB | tt | -0.36391 | -0.36391 | met on the schematic |
model tt: tpeak_us=0.98658, held_gain_mv_per_fc=27.666, held_curvature_lsb=0.15283, held_fit_residual_mv=0.012829, comparator_offset_mv=-0.56647, comparator_delay_ns=55.099, rundown_lsb_mv=2.4491, rundown_start_step_mv=-0.79578, rundown_residual_mv=0.1547, droop_lsb_per_us=0.00037642, enc_e=491.73, code_noise_lsb=0.88998, pedestal_codes=23, code_8fc=114, span_16fc_codes=182, overflow_16fc=0, inl_lsb=0.15283, inl_at_fc=8, transistor_code_8fc=114, agreement_8fc_lsb=0, count_8fc=114.32, transistor_count_8fc=114.69, count_error_8fc_lsb=-0.36391, start_error_8fc_lsb=-0.2073, fall_error_8fc_lsb=-0.078526, slope_error_pct=0.086058

model at ss_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model against transistors, code for 8 fC | at most 3 | 0 | LSB | ss_0c | 0 | 0 | met on the schematic |
| Model integral nonlinearity over 0 to 16 fC, stretch goal | at most 0.5 | 0.27564 | LSB | ss_0c | 0.27564 | 0.27564 | met on the schematic (stretch) |
| The model's code span for 16 fC above its 0 fC code | at least 150, at most 210 | 180 | codes | ss_0c | 180 | 180 | met on the schematic |
| The model's overflow flag for 16 fC | at most 0 | 0 |  | ss_0c | 0 | 0 | met on the schematic |
| Model against transistors, hold node as the sink starts for 8 fC | at least -0.5, at most 0.5 | -0.094542 | LSB | ss_0c | -0.094542 | -0.094542 | met on the schematic |
| Model against transistors, hold node as the comparator falls after 8 fC | at least -0.3, at most 0.3 | -0.072934 | LSB | ss_0c | -0.072934 | -0.072934 | met on the schematic |
| Model against transistors, count from the sink's start to the comparator's fall for 8 fC | at least -1, at most 1 | -0.34321 | LSB | ss_0c | -0.34321 | -0.34321 | met on the schematic |
model ss_0c: tpeak_us=1.1948, held_gain_mv_per_fc=24.942, held_curvature_lsb=0.27564, held_fit_residual_mv=0.17631, comparator_offset_mv=-0.96939, comparator_delay_ns=61.51, rundown_lsb_mv=2.2296, rundown_start_step_mv=-1.0055, rundown_residual_mv=0.23982, droop_lsb_per_us=7.008e-05, enc_e=469.07, code_noise_lsb=0.84072, pedestal_codes=28, code_8fc=118, span_16fc_codes=180, overflow_16fc=0, inl_lsb=0.27564, inl_at_fc=8, transistor_code_8fc=118, agreement_8fc_lsb=0, count_8fc=118.11, transistor_count_8fc=118.45, count_error_8fc_lsb=-0.34321, start_error_8fc_lsb=-0.094542, fall_error_8fc_lsb=-0.072934, slope_error_pct=0.15725

model at ss_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model against transistors, code for 8 fC | at most 3 | 1 | LSB | ss_70c | 1 | 1 | met on the schematic |
| Model integral nonlinearity over 0 to 16 fC, stretch goal | at most 0.5 | 0.28066 | LSB | ss_70c | 0.28066 | 0.28066 | met on the schematic (stretch) |
| The model's code span for 16 fC above its 0 fC code | at least 150, at most 210 | 178 | codes | ss_70c | 178 | 178 | met on the schematic |
| The model's overflow flag for 16 fC | at most 0 | 0 |  | ss_70c | 0 | 0 | met on the schematic |
| Model against transistors, hold node as the sink starts for 8 fC | at least -0.5, at most 0.5 | -0.19922 | LSB | ss_70c | -0.19922 | -0.19922 | met on the schematic |
| Model against transistors, hold node as the comparator falls after 8 fC | at least -0.3, at most 0.3 | -0.07756 | LSB | ss_70c | -0.07756 | -0.07756 | met on the schematic |
| Model against transistors, count from the sink's start to the comparator's fall for 8 fC | at least -1, at most 1 | -0.41347 | LSB | ss_70c | -0.41347 | -0.41347 | met on the schematic |
model ss_70c: tpeak_us=1.2, held_gain_mv_per_fc=24.628, held_curvature_lsb=0.28066, held_fit_residual_mv=0.038743, comparator_offset_mv=-1.0724, comparator_delay_ns=60.864, rundown_lsb_mv=2.2294, rundown_start_step_mv=-1.1287, rundown_residual_mv=0.20749, droop_lsb_per_us=-0.00053265, enc_e=534.41, code_noise_lsb=0.94585, pedestal_codes=28, code_8fc=116, span_16fc_codes=178, overflow_16fc=0, inl_lsb=0.28066, inl_at_fc=8, transistor_code_8fc=117, agreement_8fc_lsb=1, count_8fc=116.96, transistor_count_8fc=117.38, count_error_8fc_lsb=-0.41347, start_error_8fc_lsb=-0.19922, fall_error_8fc_lsb=-0.07756, slope_error_pct=0.13485

model at ff_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model against transistors, code for 8 fC | at most 3 | 0 | LSB | ff_70c | 0 | 0 | met on the schematic |
| Model integral nonlinearity over 0 to 16 fC, stretch goal | at most 0.5 | 0.26374 | LSB | ff_70c | 0.26374 | 0.26374 | met on the schematic (stretch) |
| The model's code span for 16 fC above its 0 fC code | at least 150, at most 210 | 174 | codes | ff_70c | 174 | 174 | met on the schematic |
| The model's overflow flag for 16 fC | at most 0 | 0 |  | ff_70c | 0 | 0 | met on the schematic |
| Model against transistors, hold node as the sink starts for 8 fC | at least -0.5, at most 0.5 | -0.11654 | LSB | ff_70c | -0.11654 | -0.11654 | met on the schematic |
| Model against transistors, hold node as the comparator falls after 8 fC | at least -0.3, at most 0.3 | -0.059509 | LSB | ff_70c | -0.059509 | -0.059509 | met on the schematic |
| Model against transistors, count from the sink's start to the comparator's fall for 8 fC | at least -1, at most 1 | -0.31611 | LSB | ff_70c | -0.31611 | -0.31611 | met on the schematic |
model ff_70c: tpeak_us=0.82276, held_gain_mv_per_fc=29.417, held_curvature_lsb=0.26374, held_fit_residual_mv=0.16131, comparator_offset_mv=-0.062083, comparator_delay_ns=50.854, rundown_lsb_mv=2.7192, rundown_start_step_mv=-0.16321, rundown_residual_mv=0.2099, droop_lsb_per_us=0.001086, enc_e=549.83, code_noise_lsb=0.95301, pedestal_codes=19, code_8fc=106, span_16fc_codes=174, overflow_16fc=0, inl_lsb=0.26374, inl_at_fc=8, transistor_code_8fc=106, agreement_8fc_lsb=0, count_8fc=106.21, transistor_count_8fc=106.53, count_error_8fc_lsb=-0.31611, start_error_8fc_lsb=-0.11654, fall_error_8fc_lsb=-0.059509, slope_error_pct=0.11094

transfer at tt

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code span for 16 fC above the 0 fC code, typical corner | at least 150, at most 210 | 181 | codes | tt | 181 | 181 | met on the schematic |
| Smallest code step between successive charges of 0, 2, 4, 8 and 16 fC | at least 1 | 22 | codes | tt | 22 | 22 | met on the schematic |
| Code for 0 fC | at least 4, at most 40 | 24 | codes | tt | 24 | 24 | met on the schematic |
| Code span for 16 fC above the 0 fC code | at least 150, at most 210 | 181 | codes | tt | 181 | 181 | met on the schematic |
| Overflow flag after converting 16 fC | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
transfer tt: base_csa=0.44017..0.46019, base_ref=0.43529..0.43533, csa_baseline_0fc_mv=4.8401, level=5.9158e-08..1.2, code_0fc=24, csa_baseline_2fc_mv=4.8391, code_2fc=46, csa_baseline_4fc_mv=8.722, code_4fc=69, csa_baseline_8fc_mv=14.267, code_8fc=114, csa_baseline_16fc_mv=24.903, code_16fc=205, pedestal_codes=24, span_16fc_codes=181, min_step_codes=22, overflow_16fc=0

transfer tt, as the deck printed: csa_baseline_0fc_mv=4.8401, code_0fc=24, csa_baseline_2fc_mv=4.8391, code_2fc=46, csa_baseline_4fc_mv=8.722, code_4fc=69, csa_baseline_8fc_mv=14.2673, code_8fc=114, csa_baseline_16fc_mv=24.9028, code_16fc=205, pedestal_codes=24, span_16fc_codes=181, min_step_codes=22, overflow_16fc=0

block_power at tt

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
block_power tt: p_bias_uw=13.874, p_ref_uw=2.3133, p_csa_uw=88.215, p_feedback_uw=0.097491, p_shaper_uw=50.697, p_sh_uw=6.2474e-07, p_rundown_uw=0.62852, p_comp_uw=3.5649, p_analog_uw=159.39

block_power tt, as the deck printed: p_bias_uw=13.8738, p_ref_uw=2.31326, p_csa_uw=88.2153, p_feedback_uw=0.0974907, p_shaper_uw=50.6969, p_sh_uw=6.2474E-07, p_rundown_uw=0.628518, p_comp_uw=3.56487, p_analog_uw=159.39

enc_breakdown at tt

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
enc_breakdown tt: strip_current_na=0.20085, noise_uv=2176.9, base=0.34906, csa_base=0.44017, peak=0.45979, baseline_shift_mv=0.0026, gain_uv_per_e=4.4351, enc_e=490.82, csa_e=354.7, fb_e=236.8, shp_e=212.1, ref_e=76.4, strip_e=70.6, bias_e=56.6, bench_e=6, sh_e=1.5, cmp_e=0.5, rd_e=0.5, trk_e=0.1, trkb_e=0, rden_e=0, hen_e=0, rdenb_e=0, cmpload_e=0, csa_input_e=287.9, csa_fold_sink_e=170.2, csa_cascodes_e=31, csa_load_e=73.5, csa_bias_mirrors_e=66.1, csa_vbn_filter_e=56.5 and 140 more

enc_breakdown tt, as the deck printed: strip_current_na=0.200853, noise_uv=2176.87, baseline_shift_mv=0.0026, gain_uv_per_e=4.43512, enc_e=490.825, csa_e=354.7, fb_e=236.8, shp_e=212.1, ref_e=76.4, strip_e=70.6, bias_e=56.6, bench_e=6.0, sh_e=1.5, cmp_e=0.5, rd_e=0.5, trk_e=0.1, trkb_e=0.0, rden_e=0.0, hen_e=0.0, rdenb_e=0.0, cmpload_e=0.0, csa_input_e=287.9, csa_fold_sink_e=170.2, csa_cascodes_e=31.0, csa_load_e=73.5, csa_bias_mirrors_e=66.1, csa_vbn_filter_e=56.5, fb_reset_e=202.6, fb_pz_source_e=77.8, fb_pz_sink_e=65.3, fb_replica_e=68.3, shp_r1_e=137.3, shp_r2_r3_e=63.5, shp_amplifier_e=124.4, shp_reference_buffer_e=77.3, shp_holder_e=22.4, shp_bias_e=11.6, csa_xm1_e=287.9, csa_xm1_flicker_e=165.1, csa_xm1_thermal_e=198.5, csa_xm1_gate_e=119.4, csa_xm2_e=170.2, csa_xm2_flicker_e=112.4, csa_xm2_thermal_e=113.6, csa_xm2_gate_e=58.6, fb_xmk4_e=156.2, fb_xmk4_flicker_e=9.0, fb_xmk4_thermal_e=129.9, fb_xmk4_gate_e=86.2, shp_xr1_e=137.3, fb_xmt_e=100.5, fb_xmt_flicker_e=0.8, fb_xmt_thermal_e=53.4, fb_xmt_gate_e=85.2, shp_xmb1p_xmb2p_e=81.7, shp_xmb1p_xmb2p_flicker_e=68.5, shp_xmb1p_xmb2p_thermal_e=38.9, shp_xmb1p_xmb2p_gate_e=21.8, shp_xma1_xma2_e=81.2, shp_xma1_xma2_flicker_e=68.2, shp_xma1_xma2_thermal_e=38.4, shp_xma1_xma2_gate_e=21.6, csa_xm5_e=73.5, csa_xm5_flicker_e=34.0, csa_xm5_thermal_e=58.4, csa_xm5_gate_e=28.8, fb_xmr8_e=70.4, fb_xmr8_flicker_e=7.3, fb_xmr8_thermal_e=58.7, fb_xmr8_gate_e=38.1, fb_xmk1_e=64.3, fb_xmk1_flicker_e=1.6, fb_xmk1_thermal_e=54.7, fb_xmk1_gate_e=33.8, shp_xr3_e=62.1, fb_xmr6_e=57.2, fb_xmr6_flicker_e=1.5, fb_xmr6_thermal_e=43.2, fb_xmr6_gate_e=37.4, csa_xrb1_e=56.5, strip_rstrip_e=54.2, fb_xmr4_e=52.8, fb_xmr4_flicker_e=3.0, fb_xmr4_thermal_e=43.9, fb_xmr4_gate_e=29.3, fb_xmk2_e=47.5, fb_xmk2_flicker_e=1.5, fb_xmk2_thermal_e=39.4, fb_xmk2_gate_e=26.5, shp_xba_e=47.2, shp_xba_flicker_e=21.8, shp_xba_thermal_e=35.8, shp_xba_gate_e=21.6, shp_xbb_e=47.2, shp_xbb_flicker_e=21.9, shp_xbb_thermal_e=35.8, shp_xbb_gate_e=21.6, csa_xmb4_e=46.1, csa_xmb4_flicker_e=35.6, csa_xmb4_thermal_e=26.1, csa_xmb4_gate_e=13.5, strip_dleak_e=45.2, ref_xrped_e=42.3, ref_xped_e=35.8, ref_xped_flicker_e=2.2, ref_xped_thermal_e=30.0, ref_xped_gate_e=19.5, bias_xp2_e=35.6, bias_xp2_flicker_e=20.4, bias_xp2_thermal_e=26.5, bias_xp2_gate_e=12.2, ref_xpo_e=35.4, ref_xpo_flicker_e=2.2, ref_xpo_thermal_e=34.3, ref_xpo_gate_e=8.4, ref_xpd_e=35.0, ref_xpd_flicker_e=3.1, ref_xpd_thermal_e=30.9, ref_xpd_gate_e=16.2, fb_xmtr_e=34.4, fb_xmtr_flicker_e=0.2, fb_xmtr_thermal_e=17.9, fb_xmtr_gate_e=29.4, shp_xml2_e=32.3, shp_xml2_flicker_e=22.2, shp_xml2_thermal_e=21.1, shp_xml2_gate_e=9.9, csa_xm3_e=30.8, csa_xm3_flicker_e=15.9, csa_xm3_thermal_e=22.3, csa_xm3_gate_e=14.1, shp_xml1_e=30.6, shp_xml1_flicker_e=21.4, shp_xml1_thermal_e=19.7, shp_xml1_gate_e=9.5, shp_xbl2_e=27.4, shp_xbl2_flicker_e=10.2, shp_xbl2_thermal_e=22.4, shp_xbl2_gate_e=12.1, bias_xr1_e=27.3, csa_xcb1_e=27.1, csa_xcb1_flicker_e=0.0, csa_xcb1_thermal_e=0.0, csa_xcb1_gate_e=16.9, fb_xmf5_e=26.7, fb_xmf5_flicker_e=12.1, fb_xmf5_thermal_e=19.9, fb_xmf5_gate_e=13.0, fb_xmf2_e=26.6, fb_xmf2_flicker_e=5.7, fb_xmf2_thermal_e=21.7, fb_xmf2_gate_e=14.2, shp_xbl1_e=26.6, shp_xbl1_flicker_e=9.9, shp_xbl1_thermal_e=21.7, shp_xbl1_gate_e=11.7, csa_xrpf_e=20.9, bias_xn1_e=20.9, bias_xn1_flicker_e=12.3, bias_xn1_thermal_e=14.1, bias_xn1_gate_e=9.1, shp_xhp_e=20.8, shp_xhp_flicker_e=17.2, shp_xhp_thermal_e=10.4, shp_xhp_gate_e=5.2, unmatched_e=0.0, summed_e=490.8

enc_breakdown at ff_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
enc_breakdown ff_70c: strip_current_na=0.20106, noise_uv=2628.9, base=0.34317, csa_base=0.52265, peak=0.46277, baseline_shift_mv=0.0013, gain_uv_per_e=4.7906, enc_e=548.76, csa_e=406.6, fb_e=278, shp_e=212.7, strip_e=74.6, ref_e=68.1, bias_e=55.6, bench_e=6.4, sh_e=1.3, cmp_e=0.6, rd_e=0.5, trk_e=0.1, trkb_e=0, rden_e=0, hen_e=0, rdenb_e=0, cmpload_e=0, csa_input_e=335.8, csa_fold_sink_e=188.7, csa_cascodes_e=34.7, csa_load_e=86.9, csa_bias_mirrors_e=71.1, csa_vbn_filter_e=55.4 and 144 more

enc_breakdown ff_70c, as the deck printed: strip_current_na=0.201056, noise_uv=2628.86, baseline_shift_mv=0.0013, gain_uv_per_e=4.79057, enc_e=548.758, csa_e=406.6, fb_e=278.0, shp_e=212.7, strip_e=74.6, ref_e=68.1, bias_e=55.6, bench_e=6.4, sh_e=1.3, cmp_e=0.6, rd_e=0.5, trk_e=0.1, trkb_e=0.0, rden_e=0.0, hen_e=0.0, rdenb_e=0.0, cmpload_e=0.0, csa_input_e=335.8, csa_fold_sink_e=188.7, csa_cascodes_e=34.7, csa_load_e=86.9, csa_bias_mirrors_e=71.1, csa_vbn_filter_e=55.4, fb_reset_e=241.3, fb_pz_source_e=84.7, fb_pz_sink_e=72.2, fb_replica_e=81.4, shp_r1_e=140.1, shp_r2_r3_e=65.4, shp_amplifier_e=121.9, shp_reference_buffer_e=76.7, shp_holder_e=22.7, shp_bias_e=9.2, csa_xm1_e=335.8, csa_xm1_flicker_e=171.0, csa_xm1_thermal_e=233.2, csa_xm1_gate_e=141.2, csa_xm2_e=188.7, csa_xm2_flicker_e=115.1, csa_xm2_thermal_e=133.1, csa_xm2_gate_e=68.1, fb_xmk4_e=188.2, fb_xmk4_flicker_e=11.6, fb_xmk4_thermal_e=156.7, fb_xmk4_gate_e=103.6, shp_xr1_e=140.1, fb_xmt_e=119.2, fb_xmt_flicker_e=0.8, fb_xmt_thermal_e=56.1, fb_xmt_gate_e=105.2, csa_xm5_e=86.9, csa_xm5_flicker_e=37.7, csa_xm5_thermal_e=70.0, csa_xm5_gate_e=35.1, shp_xmb1p_xmb2p_e=80.3, shp_xmb1p_xmb2p_flicker_e=65.7, shp_xmb1p_xmb2p_thermal_e=40.4, shp_xmb1p_xmb2p_gate_e=22.2, shp_xma1_xma2_e=79.6, shp_xma1_xma2_flicker_e=65.5, shp_xma1_xma2_thermal_e=39.5, shp_xma1_xma2_gate_e=21.9, fb_xmr8_e=76.0, fb_xmr8_flicker_e=7.6, fb_xmr8_thermal_e=63.5, fb_xmr8_gate_e=41.0, fb_xmk1_e=75.1, fb_xmk1_flicker_e=1.9, fb_xmk1_thermal_e=63.8, fb_xmk1_gate_e=39.6, fb_xmr4_e=64.1, fb_xmr4_flicker_e=3.9, fb_xmr4_thermal_e=53.2, fb_xmr4_gate_e=35.5, shp_xr3_e=63.9, fb_xmr6_e=63.4, fb_xmr6_flicker_e=1.6, fb_xmr6_thermal_e=47.4, fb_xmr6_gate_e=42.0, strip_rstrip_e=62.5, csa_xrb1_e=55.4, fb_xmk2_e=51.8, fb_xmk2_flicker_e=1.8, fb_xmk2_thermal_e=43.0, fb_xmk2_gate_e=28.9, shp_xba_e=47.1, shp_xba_flicker_e=20.6, shp_xba_thermal_e=36.3, shp_xba_gate_e=21.7, shp_xbb_e=47.1, shp_xbb_flicker_e=20.7, shp_xbb_thermal_e=36.3, shp_xbb_gate_e=21.7, ref_xrped_e=42.9, csa_xmb4_e=42.8, csa_xmb4_flicker_e=31.7, csa_xmb4_thermal_e=25.6, csa_xmb4_gate_e=13.2, csa_xcb1_e=42.6, csa_xcb1_flicker_e=0.0, csa_xcb1_thermal_e=0.0, csa_xcb1_gate_e=20.9, strip_dleak_e=40.8, fb_xmtr_e=40.3, fb_xmtr_flicker_e=0.3, fb_xmtr_thermal_e=18.8, fb_xmtr_gate_e=35.6, csa_xm3_e=34.6, csa_xm3_flicker_e=16.1, csa_xm3_thermal_e=25.9, csa_xm3_gate_e=16.4, bias_xp2_e=34.6, bias_xp2_flicker_e=19.2, bias_xp2_thermal_e=26.1, bias_xp2_gate_e=12.0, ref_xpo_e=33.1, ref_xpo_flicker_e=1.8, ref_xpo_thermal_e=32.1, ref_xpo_gate_e=7.7, shp_xml2_e=31.2, shp_xml2_flicker_e=20.5, shp_xml2_thermal_e=21.4, shp_xml2_gate_e=9.8, fb_xmf2_e=30.0, fb_xmf2_flicker_e=6.0, fb_xmf2_thermal_e=24.6, fb_xmf2_gate_e=16.0, shp_xml1_e=29.1, shp_xml1_flicker_e=19.4, shp_xml1_thermal_e=19.6, shp_xml1_gate_e=9.3, fb_xmf5_e=28.9, fb_xmf5_flicker_e=12.5, fb_xmf5_thermal_e=21.9, fb_xmf5_gate_e=14.2, ref_xpd_e=27.8, ref_xpd_flicker_e=2.2, ref_xpd_thermal_e=24.3, ref_xpd_gate_e=13.2, ref_xped_e=27.5, ref_xped_flicker_e=1.5, ref_xped_thermal_e=23.0, ref_xped_gate_e=15.0, bias_xr1_e=27.2, shp_xbl2_e=26.8, shp_xbl2_flicker_e=9.3, shp_xbl2_thermal_e=22.3, shp_xbl2_gate_e=11.7, shp_xbl1_e=25.8, shp_xbl1_flicker_e=9.0, shp_xbl1_thermal_e=21.4, shp_xbl1_gate_e=11.3, fb_xmr1_e=23.1, fb_xmr1_flicker_e=2.0, fb_xmr1_thermal_e=19.3, fb_xmr1_gate_e=12.6, fb_xmf1_e=22.2, fb_xmf1_flicker_e=6.8, fb_xmf1_thermal_e=17.7, fb_xmf1_gate_e=11.5, shp_xhp_e=21.0, shp_xhp_flicker_e=17.1, shp_xhp_thermal_e=10.9, shp_xhp_gate_e=5.4, csa_xrpf_e=20.5, unmatched_e=0.1, summed_e=548.8

vth_return at tt

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
vth_return tt: trip=0.29035..0.31035, dc_codes_per_mv=-0.00064, dc_codes_10mv=-0.0067, start=2.0501e-06, fall=2.5166e-06..2.6189e-06, step_codes_per_mv=-0.40935, step_codes_10mv=-4.0935

vth_return tt, as the deck printed: dc_codes_per_mv=-0.00064, dc_codes_10mv=-0.0067, step_codes_per_mv=-0.40935, step_codes_10mv=-4.0935

vth_return at ss_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
vth_return ss_0c: trip=0.28995..0.30995, dc_codes_per_mv=-0.000665, dc_codes_10mv=-0.0064, start=2.0501e-06, fall=2.6142e-06..2.7268e-06, step_codes_per_mv=-0.45074, step_codes_10mv=-4.5074

vth_return ss_0c, as the deck printed: dc_codes_per_mv=-0.000665, dc_codes_10mv=-0.0064, step_codes_per_mv=-0.45074, step_codes_10mv=-4.5074

vth_return at ss_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
vth_return ss_70c: trip=0.28985..0.30985, dc_codes_per_mv=-0.000935, dc_codes_10mv=-0.0091, start=2.0501e-06, fall=2.6157e-06..2.7283e-06, step_codes_per_mv=-0.45039, step_codes_10mv=-4.5039

vth_return ss_70c, as the deck printed: dc_codes_per_mv=-0.000935, dc_codes_10mv=-0.0091, step_codes_per_mv=-0.45039, step_codes_10mv=-4.5039

vth_return at ff_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
vth_return ff_70c: trip=0.29085..0.31085, dc_codes_per_mv=-0.0014, dc_codes_10mv=-0.0129, start=2.0501e-06, fall=2.4207e-06..2.5125e-06, step_codes_per_mv=-0.36705, step_codes_10mv=-3.6705

vth_return ff_70c, as the deck printed: dc_codes_per_mv=-0.0014, dc_codes_10mv=-0.0129, step_codes_per_mv=-0.36705, step_codes_10mv=-3.6705

