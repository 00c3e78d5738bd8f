# Datasheet runs: written by make plots on commit 32cce91

model at tt

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model against transistors, code for 8 fC | at most 3 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Model integral nonlinearity over 0 to 16 fC, stretch goal | at most 0.5 | 0.2123 | LSB | tt | 0.2123 | 0.2123 | met on the schematic (stretch) |
| The model's code span for 16 fC above its 0 fC code | at least 150, at most 210 | 184 | codes | tt | 184 | 184 | met on the schematic |
| The model's overflow flag for 16 fC | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
model tt: tpeak_us=0.97902, held_gain_mv_per_fc=28.156, held_curvature_lsb=0.2123, held_fit_residual_mv=0.072771, comparator_offset_mv=-0.54852, comparator_delay_ns=55.282, rundown_lsb_mv=2.4575, rundown_start_step_mv=-1.0266, rundown_residual_mv=0.38599, droop_lsb_per_us=0.00040056, enc_e=612.8, code_noise_lsb=1.1249, pedestal_codes=23, code_8fc=115, span_16fc_codes=184, overflow_16fc=0, inl_lsb=0.2123, inl_at_fc=8, transistor_code_8fc=116, agreement_8fc_lsb=1

model at ss_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model against transistors, code for 8 fC | at most 3 | 0 | LSB | ss_0c | 0 | 0 | met on the schematic |
| Model integral nonlinearity over 0 to 16 fC, stretch goal | at most 0.5 | 0.30967 | LSB | ss_0c | 0.30967 | 0.30967 | met on the schematic (stretch) |
| The model's code span for 16 fC above its 0 fC code | at least 150, at most 210 | 182 | codes | ss_0c | 182 | 182 | met on the schematic |
| The model's overflow flag for 16 fC | at most 0 | 0 |  | ss_0c | 0 | 0 | met on the schematic |
model ss_0c: tpeak_us=1.1885, held_gain_mv_per_fc=25.375, held_curvature_lsb=0.30967, held_fit_residual_mv=0.17417, comparator_offset_mv=-0.94541, comparator_delay_ns=62.112, rundown_lsb_mv=2.2374, rundown_start_step_mv=-1.1199, rundown_residual_mv=0.44472, droop_lsb_per_us=6.9836e-05, enc_e=591.98, code_noise_lsb=1.0757, pedestal_codes=28, code_8fc=119, span_16fc_codes=182, overflow_16fc=0, inl_lsb=0.30967, inl_at_fc=8, transistor_code_8fc=119, agreement_8fc_lsb=0

model at ss_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model against transistors, code for 8 fC | at most 3 | 1 | LSB | ss_70c | 1 | 1 | met on the schematic |
| Model integral nonlinearity over 0 to 16 fC, stretch goal | at most 0.5 | 0.31103 | LSB | ss_70c | 0.31103 | 0.31103 | met on the schematic (stretch) |
| The model's code span for 16 fC above its 0 fC code | at least 150, at most 210 | 181 | codes | ss_70c | 181 | 181 | met on the schematic |
| The model's overflow flag for 16 fC | at most 0 | 0 |  | ss_70c | 0 | 0 | met on the schematic |
model ss_70c: tpeak_us=1.1953, held_gain_mv_per_fc=25.074, held_curvature_lsb=0.31103, held_fit_residual_mv=0.0484, comparator_offset_mv=-1.046, comparator_delay_ns=61.391, rundown_lsb_mv=2.2377, rundown_start_step_mv=-1.2949, rundown_residual_mv=0.47307, droop_lsb_per_us=-0.00050274, enc_e=674.85, code_noise_lsb=1.2115, pedestal_codes=27, code_8fc=117, span_16fc_codes=181, overflow_16fc=0, inl_lsb=0.31103, inl_at_fc=8, transistor_code_8fc=118, agreement_8fc_lsb=1

model at ff_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model against transistors, code for 8 fC | at most 3 | 0 | LSB | ff_70c | 0 | 0 | met on the schematic |
| Model integral nonlinearity over 0 to 16 fC, stretch goal | at most 0.5 | 0.32273 | LSB | ff_70c | 0.32273 | 0.32273 | met on the schematic (stretch) |
| The model's code span for 16 fC above its 0 fC code | at least 150, at most 210 | 177 | codes | ff_70c | 177 | 177 | met on the schematic |
| The model's overflow flag for 16 fC | at most 0 | 0 |  | ff_70c | 0 | 0 | met on the schematic |
model ff_70c: tpeak_us=0.80983, held_gain_mv_per_fc=29.996, held_curvature_lsb=0.32273, held_fit_residual_mv=0.20194, comparator_offset_mv=-0.052655, comparator_delay_ns=50.803, rundown_lsb_mv=2.7312, rundown_start_step_mv=-0.44529, rundown_residual_mv=0.42267, droop_lsb_per_us=0.0012586, enc_e=660.18, code_noise_lsb=1.1617, pedestal_codes=18, code_8fc=107, span_16fc_codes=177, overflow_16fc=0, inl_lsb=0.32273, inl_at_fc=8, transistor_code_8fc=107, agreement_8fc_lsb=0

transfer at tt

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code span for 16 fC above the 0 fC code, typical corner | at least 150, at most 210 | 183 | codes | tt | 183 | 183 | met on the schematic |
| Smallest code step between successive charges of 0, 2, 4, 8 and 16 fC | at least 1 | 23 | codes | tt | 23 | 23 | met on the schematic |
| Code for 0 fC | at least 4, at most 40 | 24 | codes | tt | 24 | 24 | met on the schematic |
| Code span for 16 fC above the 0 fC code | at least 150, at most 210 | 183 | codes | tt | 183 | 183 | met on the schematic |
| Overflow flag after converting 16 fC | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
transfer tt: base_csa=0.43757..0.45561, base_ref=0.43403..0.43408, csa_baseline_0fc_mv=3.4947, level=5.9158e-08..1.2, code_0fc=24, csa_baseline_2fc_mv=3.4946, code_2fc=47, csa_baseline_4fc_mv=7.1312, code_4fc=70, csa_baseline_8fc_mv=12.111, code_8fc=115, csa_baseline_16fc_mv=21.586, code_16fc=207, pedestal_codes=24, span_16fc_codes=183, min_step_codes=23, overflow_16fc=0

block_power at tt

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
block_power tt: p_bias_uw=12.734, p_ref_uw=2.3959, p_csa_uw=92.289, p_feedback_uw=0.070719, p_shaper_uw=49.302, p_sh_uw=6.2475e-07, p_rundown_uw=0.47941, p_comp_uw=3.5577, p_analog_uw=160.83

