# Datasheet runs: written by make plots on commit 6d220c9

model at tt

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model against transistors, code for 8 fC | at most 3 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Model integral nonlinearity over 0 to 16 fC, stretch goal | at most 0.5 | 0.13779 | LSB | tt | 0.13779 | 0.13779 | met on the schematic (stretch) |
| The model's code span for 16 fC above its 0 fC code | at least 150, at most 210 | 173 | codes | tt | 173 | 173 | met on the schematic |
| The model's overflow flag for 16 fC | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Model against transistors, hold node as the sink starts for 8 fC | at least -0.5, at most 0.5 | -0.19125 | LSB | tt | -0.19125 | -0.19125 | met on the schematic |
| Model against transistors, hold node as the comparator falls after 8 fC | at least -0.3, at most 0.3 | -0.070774 | LSB | tt | -0.070774 | -0.070774 | met on the schematic |
| Model against transistors, count from the sink's start to the comparator's fall for 8 fC | at least -1, at most 1 | -0.34774 | LSB | tt | -0.34774 | -0.34774 | met on the schematic |
model tt: tpeak_us=0.98663, held_gain_mv_per_fc=26.351, held_curvature_lsb=0.13779, held_fit_residual_mv=0.011343, comparator_offset_mv=-0.56647, comparator_delay_ns=55.034, rundown_lsb_mv=2.4489, rundown_start_step_mv=-0.71974, rundown_residual_mv=0.14424, droop_lsb_per_us=0.00031902, enc_e=516.26, code_noise_lsb=0.89003, pedestal_codes=23, code_8fc=110, span_16fc_codes=173, overflow_16fc=0, inl_lsb=0.13779, inl_at_fc=8, transistor_code_8fc=110, agreement_8fc_lsb=0, count_8fc=110.05, transistor_count_8fc=110.4, count_error_8fc_lsb=-0.34774, start_error_8fc_lsb=-0.19125, fall_error_8fc_lsb=-0.070774, slope_error_pct=0.084362

model at ss_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model against transistors, code for 8 fC | at most 3 | 1 | LSB | ss_0c | 1 | 1 | met on the schematic |
| Model integral nonlinearity over 0 to 16 fC, stretch goal | at most 0.5 | 0.24967 | LSB | ss_0c | 0.24967 | 0.24967 | met on the schematic (stretch) |
| The model's code span for 16 fC above its 0 fC code | at least 150, at most 210 | 171 | codes | ss_0c | 171 | 171 | met on the schematic |
| The model's overflow flag for 16 fC | at most 0 | 0 |  | ss_0c | 0 | 0 | met on the schematic |
| Model against transistors, hold node as the sink starts for 8 fC | at least -0.5, at most 0.5 | -0.12708 | LSB | ss_0c | -0.12708 | -0.12708 | met on the schematic |
| Model against transistors, hold node as the comparator falls after 8 fC | at least -0.3, at most 0.3 | -0.075931 | LSB | ss_0c | -0.075931 | -0.075931 | met on the schematic |
| Model against transistors, count from the sink's start to the comparator's fall for 8 fC | at least -1, at most 1 | -0.35243 | LSB | ss_0c | -0.35243 | -0.35243 | met on the schematic |
model ss_0c: tpeak_us=1.1936, held_gain_mv_per_fc=23.757, held_curvature_lsb=0.24967, held_fit_residual_mv=0.15134, comparator_offset_mv=-0.96939, comparator_delay_ns=61.501, rundown_lsb_mv=2.2292, rundown_start_step_mv=-0.98883, rundown_residual_mv=0.22376, droop_lsb_per_us=5.6073e-05, enc_e=492.47, code_noise_lsb=0.84087, pedestal_codes=28, code_8fc=113, span_16fc_codes=171, overflow_16fc=0, inl_lsb=0.24967, inl_at_fc=8, transistor_code_8fc=114, agreement_8fc_lsb=1, count_8fc=113.86, transistor_count_8fc=114.21, count_error_8fc_lsb=-0.35243, start_error_8fc_lsb=-0.12708, fall_error_8fc_lsb=-0.075931, slope_error_pct=0.14691

model at ss_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model against transistors, code for 8 fC | at most 3 | 1 | LSB | ss_70c | 1 | 1 | met on the schematic |
| Model integral nonlinearity over 0 to 16 fC, stretch goal | at most 0.5 | 0.26045 | LSB | ss_70c | 0.26045 | 0.26045 | met on the schematic (stretch) |
| The model's code span for 16 fC above its 0 fC code | at least 150, at most 210 | 169 | codes | ss_70c | 169 | 169 | met on the schematic |
| The model's overflow flag for 16 fC | at most 0 | 0 |  | ss_70c | 0 | 0 | met on the schematic |
| Model against transistors, hold node as the sink starts for 8 fC | at least -0.5, at most 0.5 | -0.20739 | LSB | ss_70c | -0.20739 | -0.20739 | met on the schematic |
| Model against transistors, hold node as the comparator falls after 8 fC | at least -0.3, at most 0.3 | -0.071375 | LSB | ss_70c | -0.071375 | -0.071375 | met on the schematic |
| Model against transistors, count from the sink's start to the comparator's fall for 8 fC | at least -1, at most 1 | -0.41031 | LSB | ss_70c | -0.41031 | -0.41031 | met on the schematic |
model ss_70c: tpeak_us=1.1998, held_gain_mv_per_fc=23.454, held_curvature_lsb=0.26045, held_fit_residual_mv=0.040143, comparator_offset_mv=-1.0724, comparator_delay_ns=60.816, rundown_lsb_mv=2.2291, rundown_start_step_mv=-1.0962, rundown_residual_mv=0.18273, droop_lsb_per_us=-0.0005888, enc_e=561.08, code_noise_lsb=0.94587, pedestal_codes=28, code_8fc=112, span_16fc_codes=169, overflow_16fc=0, inl_lsb=0.26045, inl_at_fc=8, transistor_code_8fc=113, agreement_8fc_lsb=1, count_8fc=112.76, transistor_count_8fc=113.17, count_error_8fc_lsb=-0.41031, start_error_8fc_lsb=-0.20739, fall_error_8fc_lsb=-0.071375, slope_error_pct=0.12608

model at ff_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model against transistors, code for 8 fC | at most 3 | 0 | LSB | ff_70c | 0 | 0 | met on the schematic |
| Model integral nonlinearity over 0 to 16 fC, stretch goal | at most 0.5 | 0.25062 | LSB | ff_70c | 0.25062 | 0.25062 | met on the schematic (stretch) |
| The model's code span for 16 fC above its 0 fC code | at least 150, at most 210 | 166 | codes | ff_70c | 166 | 166 | met on the schematic |
| The model's overflow flag for 16 fC | at most 0 | 0 |  | ff_70c | 0 | 0 | met on the schematic |
| Model against transistors, hold node as the sink starts for 8 fC | at least -0.5, at most 0.5 | -0.097186 | LSB | ff_70c | -0.097186 | -0.097186 | met on the schematic |
| Model against transistors, hold node as the comparator falls after 8 fC | at least -0.3, at most 0.3 | -0.074376 | LSB | ff_70c | -0.074376 | -0.074376 | met on the schematic |
| Model against transistors, count from the sink's start to the comparator's fall for 8 fC | at least -1, at most 1 | -0.2743 | LSB | ff_70c | -0.2743 | -0.2743 | met on the schematic |
model ff_70c: tpeak_us=0.8229, held_gain_mv_per_fc=28.013, held_curvature_lsb=0.25062, held_fit_residual_mv=0.15354, comparator_offset_mv=-0.062083, comparator_delay_ns=50.847, rundown_lsb_mv=2.719, rundown_start_step_mv=-0.057459, rundown_residual_mv=0.19997, droop_lsb_per_us=0.00066661, enc_e=577.35, code_noise_lsb=0.95303, pedestal_codes=19, code_8fc=102, span_16fc_codes=166, overflow_16fc=0, inl_lsb=0.25062, inl_at_fc=8, transistor_code_8fc=102, agreement_8fc_lsb=0, count_8fc=102.12, transistor_count_8fc=102.39, count_error_8fc_lsb=-0.2743, start_error_8fc_lsb=-0.097186, fall_error_8fc_lsb=-0.074376, slope_error_pct=0.11057

transfer at tt

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code span for 16 fC above the 0 fC code, typical corner | at least 150, at most 210 | 172 | codes | tt | 172 | 172 | met on the schematic |
| Smallest code step between successive charges of 0, 2, 4, 8 and 16 fC | at least 1 | 21 | codes | tt | 21 | 21 | met on the schematic |
| Code for 0 fC | at least 4, at most 40 | 24 | codes | tt | 24 | 24 | met on the schematic |
| Code span for 16 fC above the 0 fC code | at least 150, at most 210 | 172 | codes | tt | 172 | 172 | met on the schematic |
| Overflow flag after converting 16 fC | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
transfer tt: base_csa=0.44017..0.45913, base_ref=0.43529..0.43533, csa_baseline_0fc_mv=4.8394, level=5.9158e-08..1.2, code_0fc=24, csa_baseline_2fc_mv=4.8389, code_2fc=45, csa_baseline_4fc_mv=8.537, code_4fc=67, csa_baseline_8fc_mv=13.806, code_8fc=110, csa_baseline_16fc_mv=23.845, code_16fc=196, pedestal_codes=24, span_16fc_codes=172, min_step_codes=21, overflow_16fc=0

transfer tt, as the deck printed: csa_baseline_0fc_mv=4.8394, code_0fc=24, csa_baseline_2fc_mv=4.8389, code_2fc=45, csa_baseline_4fc_mv=8.537, code_4fc=67, csa_baseline_8fc_mv=13.8055, code_8fc=110, csa_baseline_16fc_mv=23.8447, code_16fc=196, pedestal_codes=24, span_16fc_codes=172, min_step_codes=21, overflow_16fc=0

block_power at tt

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
block_power tt: p_bias_uw=13.874, p_ref_uw=2.3133, p_csa_uw=88.215, p_feedback_uw=0.09749, p_shaper_uw=50.697, p_sh_uw=6.2474e-07, p_rundown_uw=0.62852, p_comp_uw=3.5649, p_analog_uw=159.39

block_power tt, as the deck printed: p_bias_uw=13.8738, p_ref_uw=2.31326, p_csa_uw=88.2153, p_feedback_uw=0.09749, p_shaper_uw=50.6969, p_sh_uw=6.2474E-07, p_rundown_uw=0.628518, p_comp_uw=3.56487, p_analog_uw=159.39

enc_breakdown at tt

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
enc_breakdown tt: strip_current_na=0.20085, noise_uv=2176.7, base=0.34906, csa_base=0.44017, peak=0.45452, baseline_shift_mv=0.0034, gain_uv_per_e=4.2241, enc_e=515.31, csa_e=372.4, fb_e=248.6, shp_e=222.7, ref_e=80.2, strip_e=74.1, bias_e=59.4, bench_e=6.3, sh_e=1.6, cmp_e=0.6, rd_e=0.5, trk_e=0.1, trkb_e=0, rden_e=0, hen_e=0, rdenb_e=0, cmpload_e=0, csa_input_e=302.3, csa_fold_sink_e=178.7, csa_cascodes_e=32.5, csa_load_e=77.2, csa_bias_mirrors_e=69.4, csa_vbn_filter_e=59.3 and 148 more

enc_breakdown tt, as the deck printed: strip_current_na=0.200853, noise_uv=2176.71, baseline_shift_mv=0.0034, gain_uv_per_e=4.22409, enc_e=515.308, csa_e=372.4, fb_e=248.6, shp_e=222.7, ref_e=80.2, strip_e=74.1, bias_e=59.4, bench_e=6.3, sh_e=1.6, cmp_e=0.6, rd_e=0.5, trk_e=0.1, trkb_e=0.0, rden_e=0.0, hen_e=0.0, rdenb_e=0.0, cmpload_e=0.0, csa_input_e=302.3, csa_fold_sink_e=178.7, csa_cascodes_e=32.5, csa_load_e=77.2, csa_bias_mirrors_e=69.4, csa_vbn_filter_e=59.3, fb_reset_e=212.6, fb_pz_source_e=81.7, fb_pz_sink_e=68.5, fb_replica_e=71.7, shp_r1_e=144.2, shp_r2_r3_e=66.7, shp_amplifier_e=130.6, shp_reference_buffer_e=81.2, shp_holder_e=23.5, shp_bias_e=12.2, csa_xm1_e=302.3, csa_xm1_flicker_e=173.3, csa_xm1_thermal_e=208.5, csa_xm1_gate_e=125.4, csa_xm2_e=178.7, csa_xm2_flicker_e=118.1, csa_xm2_thermal_e=119.2, csa_xm2_gate_e=61.5, fb_xmk4_e=164.0, fb_xmk4_flicker_e=9.4, fb_xmk4_thermal_e=136.4, fb_xmk4_gate_e=90.5, shp_xr1_e=144.2, fb_xmt_e=105.2, fb_xmt_flicker_e=0.8, fb_xmt_thermal_e=56.0, fb_xmt_gate_e=89.0, shp_xmb1p_xmb2p_e=85.8, shp_xmb1p_xmb2p_flicker_e=71.9, shp_xmb1p_xmb2p_thermal_e=40.8, shp_xmb1p_xmb2p_gate_e=22.9, shp_xma1_xma2_e=85.2, shp_xma1_xma2_flicker_e=71.6, shp_xma1_xma2_thermal_e=40.3, shp_xma1_xma2_gate_e=22.7, csa_xm5_e=77.2, csa_xm5_flicker_e=35.7, csa_xm5_thermal_e=61.4, csa_xm5_gate_e=30.3, fb_xmr8_e=73.9, fb_xmr8_flicker_e=7.7, fb_xmr8_thermal_e=61.7, fb_xmr8_gate_e=40.0, fb_xmk1_e=67.7, fb_xmk1_flicker_e=1.7, fb_xmk1_thermal_e=57.6, fb_xmk1_gate_e=35.6, shp_xr3_e=65.2, fb_xmr6_e=60.0, fb_xmr6_flicker_e=1.6, fb_xmr6_thermal_e=45.4, fb_xmr6_gate_e=39.2, csa_xrb1_e=59.3, strip_rstrip_e=56.9, fb_xmr4_e=55.5, fb_xmr4_flicker_e=3.1, fb_xmr4_thermal_e=46.0, fb_xmr4_gate_e=30.8, fb_xmk2_e=49.9, fb_xmk2_flicker_e=1.6, fb_xmk2_thermal_e=41.4, fb_xmk2_gate_e=27.8, shp_xba_e=49.6, shp_xba_flicker_e=22.9, shp_xba_thermal_e=37.6, shp_xba_gate_e=22.7, shp_xbb_e=49.5, shp_xbb_flicker_e=23.0, shp_xbb_thermal_e=37.5, shp_xbb_gate_e=22.6, csa_xmb4_e=48.4, csa_xmb4_flicker_e=37.4, csa_xmb4_thermal_e=27.4, csa_xmb4_gate_e=14.2, strip_dleak_e=47.5, ref_xrped_e=44.4, ref_xped_e=37.6, ref_xped_flicker_e=2.3, ref_xped_thermal_e=31.5, ref_xped_gate_e=20.4, bias_xp2_e=37.4, bias_xp2_flicker_e=21.4, bias_xp2_thermal_e=27.8, bias_xp2_gate_e=12.8, ref_xpo_e=37.2, ref_xpo_flicker_e=2.4, ref_xpo_thermal_e=36.0, ref_xpo_gate_e=8.9, ref_xpd_e=36.7, ref_xpd_flicker_e=3.2, ref_xpd_thermal_e=32.4, ref_xpd_gate_e=17.0, fb_xmtr_e=36.1, fb_xmtr_flicker_e=0.3, fb_xmtr_thermal_e=18.8, fb_xmtr_gate_e=30.8, shp_xml2_e=33.9, shp_xml2_flicker_e=23.3, shp_xml2_thermal_e=22.2, shp_xml2_gate_e=10.4, csa_xm3_e=32.3, csa_xm3_flicker_e=16.7, csa_xm3_thermal_e=23.4, csa_xm3_gate_e=14.8, shp_xml1_e=32.1, shp_xml1_flicker_e=22.5, shp_xml1_thermal_e=20.7, shp_xml1_gate_e=10.0, shp_xbl2_e=28.8, shp_xbl2_flicker_e=10.7, shp_xbl2_thermal_e=23.5, shp_xbl2_gate_e=12.7, bias_xr1_e=28.6, csa_xcb1_e=28.5, csa_xcb1_flicker_e=0.0, csa_xcb1_thermal_e=0.0, csa_xcb1_gate_e=17.7, fb_xmf5_e=28.0, fb_xmf5_flicker_e=12.7, fb_xmf5_thermal_e=20.9, fb_xmf5_gate_e=13.6, fb_xmf2_e=27.9, fb_xmf2_flicker_e=6.0, fb_xmf2_thermal_e=22.8, fb_xmf2_gate_e=14.9, shp_xbl1_e=27.9, shp_xbl1_flicker_e=10.4, shp_xbl1_thermal_e=22.8, shp_xbl1_gate_e=12.3, csa_xrpf_e=21.9, bias_xn1_e=21.9, bias_xn1_flicker_e=12.9, bias_xn1_thermal_e=14.8, bias_xn1_gate_e=9.6, shp_xhp_e=21.8, shp_xhp_flicker_e=18.0, shp_xhp_thermal_e=11.0, shp_xhp_gate_e=5.5, fb_xmr1_e=20.9, fb_xmr1_flicker_e=1.8, fb_xmr1_thermal_e=17.4, fb_xmr1_gate_e=11.4, fb_xmf1_e=20.7, fb_xmf1_flicker_e=6.8, fb_xmf1_thermal_e=16.4, fb_xmf1_gate_e=10.7, unmatched_e=0.0, summed_e=515.3

enc_breakdown at ff_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
enc_breakdown ff_70c: strip_current_na=0.20106, noise_uv=2628.7, base=0.34317, csa_base=0.52265, peak=0.45706, baseline_shift_mv=0.0002, gain_uv_per_e=4.5619, enc_e=576.22, csa_e=427, fb_e=291.8, shp_e=223.4, strip_e=78.4, ref_e=71.5, bias_e=58.3, bench_e=6.7, sh_e=1.3, cmp_e=0.6, rd_e=0.5, trk_e=0.1, trkb_e=0, rden_e=0, hen_e=0, rdenb_e=0, cmpload_e=0, csa_input_e=352.7, csa_fold_sink_e=198.2, csa_cascodes_e=36.5, csa_load_e=91.2, csa_bias_mirrors_e=74.7, csa_vbn_filter_e=58.2 and 148 more

enc_breakdown ff_70c, as the deck printed: strip_current_na=0.201056, noise_uv=2628.65, baseline_shift_mv=0.0002, gain_uv_per_e=4.56188, enc_e=576.22, csa_e=427.0, fb_e=291.8, shp_e=223.4, strip_e=78.4, ref_e=71.5, bias_e=58.3, bench_e=6.7, sh_e=1.3, cmp_e=0.6, rd_e=0.5, trk_e=0.1, trkb_e=0.0, rden_e=0.0, hen_e=0.0, rdenb_e=0.0, cmpload_e=0.0, csa_input_e=352.7, csa_fold_sink_e=198.2, csa_cascodes_e=36.5, csa_load_e=91.2, csa_bias_mirrors_e=74.7, csa_vbn_filter_e=58.2, fb_reset_e=253.2, fb_pz_source_e=88.9, fb_pz_sink_e=75.8, fb_replica_e=85.4, shp_r1_e=147.1, shp_r2_r3_e=68.7, shp_amplifier_e=128.0, shp_reference_buffer_e=80.6, shp_holder_e=23.8, shp_bias_e=9.7, csa_xm1_e=352.7, csa_xm1_flicker_e=179.6, csa_xm1_thermal_e=244.9, csa_xm1_gate_e=148.3, csa_xm2_e=198.2, csa_xm2_flicker_e=120.9, csa_xm2_thermal_e=139.8, csa_xm2_gate_e=71.6, fb_xmk4_e=197.7, fb_xmk4_flicker_e=12.2, fb_xmk4_thermal_e=164.5, fb_xmk4_gate_e=108.9, shp_xr1_e=147.1, fb_xmt_e=124.8, fb_xmt_flicker_e=0.9, fb_xmt_thermal_e=58.8, fb_xmt_gate_e=110.0, csa_xm5_e=91.2, csa_xm5_flicker_e=39.6, csa_xm5_thermal_e=73.5, csa_xm5_gate_e=36.8, shp_xmb1p_xmb2p_e=84.3, shp_xmb1p_xmb2p_flicker_e=69.0, shp_xmb1p_xmb2p_thermal_e=42.4, shp_xmb1p_xmb2p_gate_e=23.3, shp_xma1_xma2_e=83.6, shp_xma1_xma2_flicker_e=68.8, shp_xma1_xma2_thermal_e=41.5, shp_xma1_xma2_gate_e=23.0, fb_xmr8_e=79.8, fb_xmr8_flicker_e=8.0, fb_xmr8_thermal_e=66.7, fb_xmr8_gate_e=43.1, fb_xmk1_e=79.0, fb_xmk1_flicker_e=2.0, fb_xmk1_thermal_e=67.1, fb_xmk1_gate_e=41.6, fb_xmr4_e=67.3, fb_xmr4_flicker_e=4.1, fb_xmr4_thermal_e=55.9, fb_xmr4_gate_e=37.3, shp_xr3_e=67.1, fb_xmr6_e=66.6, fb_xmr6_flicker_e=1.7, fb_xmr6_thermal_e=49.8, fb_xmr6_gate_e=44.1, strip_rstrip_e=65.6, csa_xrb1_e=58.2, fb_xmk2_e=54.4, fb_xmk2_flicker_e=1.9, fb_xmk2_thermal_e=45.1, fb_xmk2_gate_e=30.4, shp_xba_e=49.5, shp_xba_flicker_e=21.7, shp_xba_thermal_e=38.1, shp_xba_gate_e=22.8, shp_xbb_e=49.4, shp_xbb_flicker_e=21.7, shp_xbb_thermal_e=38.1, shp_xbb_gate_e=22.8, ref_xrped_e=45.1, csa_xmb4_e=45.0, csa_xmb4_flicker_e=33.3, csa_xmb4_thermal_e=26.9, csa_xmb4_gate_e=13.9, csa_xcb1_e=44.8, csa_xcb1_flicker_e=0.0, csa_xcb1_thermal_e=0.0, csa_xcb1_gate_e=21.9, strip_dleak_e=42.9, fb_xmtr_e=42.2, fb_xmtr_flicker_e=0.3, fb_xmtr_thermal_e=19.7, fb_xmtr_gate_e=37.3, csa_xm3_e=36.3, csa_xm3_flicker_e=16.9, csa_xm3_thermal_e=27.1, csa_xm3_gate_e=17.2, bias_xp2_e=36.3, bias_xp2_flicker_e=20.2, bias_xp2_thermal_e=27.4, bias_xp2_gate_e=12.5, ref_xpo_e=34.8, ref_xpo_flicker_e=1.9, ref_xpo_thermal_e=33.7, ref_xpo_gate_e=8.1, shp_xml2_e=32.7, shp_xml2_flicker_e=21.5, shp_xml2_thermal_e=22.4, shp_xml2_gate_e=10.3, fb_xmf2_e=31.5, fb_xmf2_flicker_e=6.3, fb_xmf2_thermal_e=25.9, fb_xmf2_gate_e=16.8, shp_xml1_e=30.6, shp_xml1_flicker_e=20.4, shp_xml1_thermal_e=20.6, shp_xml1_gate_e=9.7, fb_xmf5_e=30.4, fb_xmf5_flicker_e=13.1, fb_xmf5_thermal_e=23.0, fb_xmf5_gate_e=14.9, ref_xpd_e=29.1, ref_xpd_flicker_e=2.3, ref_xpd_thermal_e=25.5, ref_xpd_gate_e=13.9, ref_xped_e=28.9, ref_xped_flicker_e=1.5, ref_xped_thermal_e=24.2, ref_xped_gate_e=15.7, bias_xr1_e=28.6, shp_xbl2_e=28.2, shp_xbl2_flicker_e=9.8, shp_xbl2_thermal_e=23.4, shp_xbl2_gate_e=12.3, shp_xbl1_e=27.1, shp_xbl1_flicker_e=9.4, shp_xbl1_thermal_e=22.5, shp_xbl1_gate_e=11.9, fb_xmr1_e=24.3, fb_xmr1_flicker_e=2.1, fb_xmr1_thermal_e=20.2, fb_xmr1_gate_e=13.2, fb_xmf1_e=23.3, fb_xmf1_flicker_e=7.1, fb_xmf1_thermal_e=18.6, fb_xmf1_gate_e=12.1, shp_xhp_e=22.0, shp_xhp_flicker_e=17.9, shp_xhp_thermal_e=11.4, shp_xhp_gate_e=5.7, csa_xrpf_e=21.6, bias_xn1_e=21.0, bias_xn1_flicker_e=11.6, bias_xn1_thermal_e=14.9, bias_xn1_gate_e=9.1, unmatched_e=0.1, summed_e=576.2

vth_return at tt

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
vth_return tt: trip=0.29035..0.31035, dc_codes_per_mv=-0.00064, dc_codes_10mv=-0.0062, start=2.0501e-06, fall=2.5166e-06..2.6189e-06, step_codes_per_mv=-0.40935, step_codes_10mv=-4.0935

vth_return tt, as the deck printed: dc_codes_per_mv=-0.00064, dc_codes_10mv=-0.0062, step_codes_per_mv=-0.40935, step_codes_10mv=-4.0935

vth_return at ss_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
vth_return ss_0c: trip=0.28995..0.30995, dc_codes_per_mv=-0.000665, dc_codes_10mv=-0.0064, start=2.0501e-06, fall=2.6142e-06..2.7269e-06, step_codes_per_mv=-0.45075, step_codes_10mv=-4.5075

vth_return ss_0c, as the deck printed: dc_codes_per_mv=-0.000665, dc_codes_10mv=-0.0064, step_codes_per_mv=-0.45075, step_codes_10mv=-4.5075

vth_return at ss_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
vth_return ss_70c: trip=0.28985..0.30985, dc_codes_per_mv=-0.000915, dc_codes_10mv=-0.0087, start=2.0501e-06, fall=2.6157e-06..2.7283e-06, step_codes_per_mv=-0.45038, step_codes_10mv=-4.5038

vth_return ss_70c, as the deck printed: dc_codes_per_mv=-0.000915, dc_codes_10mv=-0.0087, step_codes_per_mv=-0.45038, step_codes_10mv=-4.5038

vth_return at ff_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
vth_return ff_70c: trip=0.29085..0.31085, dc_codes_per_mv=-0.0014, dc_codes_10mv=-0.0129, start=2.0501e-06, fall=2.4207e-06..2.5125e-06, step_codes_per_mv=-0.36706, step_codes_10mv=-3.6706

vth_return ff_70c, as the deck printed: dc_codes_per_mv=-0.0014, dc_codes_10mv=-0.0129, step_codes_per_mv=-0.36706, step_codes_10mv=-3.6706

