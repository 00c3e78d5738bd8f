# Crossings: written by make crossings on commit 9d3d1b3

startup at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias start-up time after a fast and a slow supply ramp | at most 20 | 5.337 | us | ss_fastrc_0c tramp=1e-06 | 0 | 5.337 | met on the schematic |
startup ss_fastrc_0c tramp=1e-06: ib_csa_ua=5.0489, ib_fb_na=23.425, ib_shp_ua=2.0215, ib_cmp_ua=2.0215, vref_csa_v=0.39413, idd_ua=11.659, start_us=5.337, start_inject_na=7.3205e-07, start_pullup_na=19.295
startup ss_fastrc_0c tramp=0.0001: ib_csa_ua=5.0489, ib_fb_na=23.425, ib_shp_ua=2.0215, ib_cmp_ua=2.0215, vref_csa_v=0.39413, idd_ua=11.659, start_us=0, start_inject_na=7.3205e-07, start_pullup_na=19.295

startup at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias start-up time after a fast and a slow supply ramp | at most 20 | 6.1338 | us | ff_slowrc_70c_1v08 tramp=1e-06 | 0 | 6.1338 | met on the schematic |
startup ff_slowrc_70c_1v08 tramp=1e-06: ib_csa_ua=5.2014, ib_fb_na=23.742, ib_shp_ua=2.0823, ib_cmp_ua=2.0823, vref_csa_v=0.50099, idd_ua=12.014, start_us=6.1338, start_inject_na=0.23596, start_pullup_na=23.673
startup ff_slowrc_70c_1v08 tramp=0.0001: ib_csa_ua=5.2014, ib_fb_na=23.742, ib_shp_ua=2.0823, ib_cmp_ua=2.0823, vref_csa_v=0.50099, idd_ua=12.014, start_us=0, start_inject_na=0.23596, start_pullup_na=23.673

startup at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias start-up time after a fast and a slow supply ramp | at most 20 | 4.6219 | us | ss_0c_1v32 tramp=1e-06 | 0 | 4.6219 | met on the schematic |
startup ss_0c_1v32 tramp=1e-06: ib_csa_ua=4.128, ib_fb_na=19.095, ib_shp_ua=1.6522, ib_cmp_ua=1.6522, vref_csa_v=0.39368, idd_ua=9.5477, start_us=4.6219, start_inject_na=6.8847e-06, start_pullup_na=35.068
startup ss_0c_1v32 tramp=0.0001: ib_csa_ua=4.128, ib_fb_na=19.095, ib_shp_ua=1.6522, ib_cmp_ua=1.6522, vref_csa_v=0.39368, idd_ua=9.5477, start_us=0, start_inject_na=6.8847e-06, start_pullup_na=35.068

startup at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias start-up time after a fast and a slow supply ramp | at most 20 | 4.436 | us | fs_0c_1v08 tramp=1e-06 | 0 | 4.436 | met on the schematic |
startup fs_0c_1v08 tramp=1e-06: ib_csa_ua=4.5406, ib_fb_na=21.012, ib_shp_ua=1.8177, ib_cmp_ua=1.8177, vref_csa_v=0.39343, idd_ua=10.488, start_us=4.436, start_inject_na=0.00014371, start_pullup_na=21.481
startup fs_0c_1v08 tramp=0.0001: ib_csa_ua=4.5406, ib_fb_na=21.012, ib_shp_ua=1.8177, ib_cmp_ua=1.8177, vref_csa_v=0.39343, idd_ua=10.488, start_us=0, start_inject_na=0.00014371, start_pullup_na=21.481

startup at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias start-up time after a fast and a slow supply ramp | at most 20 | 6.1141 | us | sf_70c_1v08 tramp=1e-06 | 0 | 6.1141 | met on the schematic |
startup sf_70c_1v08 tramp=1e-06: ib_csa_ua=5.6738, ib_fb_na=26.063, ib_shp_ua=2.2719, ib_cmp_ua=2.2719, vref_csa_v=0.49729, idd_ua=13.103, start_us=6.1141, start_inject_na=0.0041673, start_pullup_na=21.506
startup sf_70c_1v08 tramp=0.0001: ib_csa_ua=5.6738, ib_fb_na=26.063, ib_shp_ua=2.2719, ib_cmp_ua=2.2719, vref_csa_v=0.49729, idd_ua=13.103, start_us=0, start_inject_na=0.0041673, start_pullup_na=21.506

pedestal at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.69933 | LSB | ss_fastrc_0c, sigma of 20 samples | 0.69933 | 0.69933 | met on the schematic |
pedestal ss_fastrc_0c mismatch: baseline_v=0.34199..0.34526(sigma 0.000871), holder_offset_mv=-3.315..0.19062(sigma 0.912), vref_sh_mv=43.791..44.843(sigma 0.286), vh_v=0.35317..0.476(sigma 0.0309), sink_current_na=393.63..403.31(sigma 2.49), c_hold_pf=3.6592..3.6611(sigma 0.000522), trip=0.29695..0.30255(sigma 0.00173), trip_v=0.29695..0.30255(sigma 0.00173), lsb_mv=2.6886..2.7541(sigma 0.017), pedestal_lsb=15.118..17.307(sigma 0.699)

pedestal at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.80516 | LSB | ff_slowrc_70c_1v08, sigma of 20 samples | 0.80516 | 0.80516 | met on the schematic |
pedestal ff_slowrc_70c_1v08 mismatch: baseline_v=0.3504..0.35317(sigma 0.00076), holder_offset_mv=-5.6231..-2.5284(sigma 0.796), vref_sh_mv=54.503..55.606(sigma 0.296), vh_v=0.3237..0.44945(sigma 0.0326), sink_current_na=395.21..403.32(sigma 2.06), c_hold_pf=4.4638..4.4661(sigma 0.000621), trip=0.29785..0.30345(sigma 0.00172), trip_v=0.29785..0.30345(sigma 0.00172), lsb_mv=2.2128..2.2577(sigma 0.0115), pedestal_lsb=21.793..24.155(sigma 0.805)

pedestal at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.85441 | LSB | ss_0c_1v32, sigma of 20 samples | 0.85441 | 0.85441 | met on the schematic |
pedestal ss_0c_1v32 mismatch: baseline_v=0.35204..0.35527(sigma 0.000879), holder_offset_mv=-3.3554..0.16164(sigma 0.917), vref_sh_mv=53.728..55.018(sigma 0.351), vh_v=0.35286..0.49029(sigma 0.0343), sink_current_na=393.63..403.31(sigma 2.49), c_hold_pf=4.4608..4.4634(sigma 0.00065), trip=0.29705..0.30265(sigma 0.00173), trip_v=0.29705..0.30265(sigma 0.00173), lsb_mv=2.2054..2.259(sigma 0.0139), pedestal_lsb=22.837..25.564(sigma 0.854)

pedestal at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.72269 | LSB | fs_0c_1v08, sigma of 20 samples | 0.72269 | 0.72269 | met on the schematic |
pedestal fs_0c_1v08 mismatch: baseline_v=0.34713..0.34994(sigma 0.000734), holder_offset_mv=-3.2035..0.019911(sigma 0.783), vref_sh_mv=48.74..49.919(sigma 0.32), vh_v=0.31878..0.44487(sigma 0.0314), sink_current_na=393.89..403.61(sigma 2.5), c_hold_pf=4.0602..4.0625(sigma 0.000585), trip=0.29765..0.30325(sigma 0.00172), trip_v=0.29765..0.30325(sigma 0.00172), lsb_mv=2.4247..2.4838(sigma 0.0153), pedestal_lsb=18.592..20.74(sigma 0.723)

pedestal at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.79067 | LSB | sf_70c_1v08, sigma of 20 samples | 0.79067 | 0.79067 | met on the schematic |
pedestal sf_70c_1v08 mismatch: baseline_v=0.34684..0.35007(sigma 0.000917), holder_offset_mv=-4.1305..-0.69437(sigma 0.948), vref_sh_mv=49.476..50.469(sigma 0.267), vh_v=0.3533..0.47742(sigma 0.0322), sink_current_na=394.74..402.93(sigma 2.06), c_hold_pf=4.063..4.065(sigma 0.000558), trip=0.29675..0.30245(sigma 0.00176), trip_v=0.29675..0.30245(sigma 0.00176), lsb_mv=2.4282..2.4781(sigma 0.0126), pedestal_lsb=18.802..21.206(sigma 0.791)

droop at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold capacitor droop over the 6.4 us conversion | at most 0.5 | 0.00091257 | LSB | ss_fastrc_0c | 0.00091257 | 0.00091257 | met on the schematic |
droop ss_fastrc_0c: ron_max=3373.3, hold_a=0.75576, hold_b=0.5366, i_sink=5.0866e-07, run_edge=1.1008e-06, hold_pre=0.80043, v0_035=0.35024, hi_035=0.35024, lo_035=0.35024, end_035=0.35024, v0_050=0.50018, hi_050=0.50018, lo_050=0.50018, v0_065=0.64997, hi_065=0.64997, lo_065=0.64997, v0_085=0.85063, hi_085=0.85063, lo_085=0.85063, droop_lsb=0.00091257, droop_mv=0.0025, lsb_mv=2.7395, hold_current_low_pa=1.8132, c_hold_pf=4.6419, ron_max_kohm=3.3733, ron_tau_ns=15.658, steer_kick_mv=-0.92749, inject_035_mv=0.2387, inject_050_mv=0.1753, inject_065_mv=-0.0345 and 1 more

droop ss_fastrc_0c, as the deck printed: droop_lsb=0.00091257, droop_mv=0.0025, lsb_mv=2.73952, hold_current_low_pa=1.81323, c_hold_pf=4.64187, ron_max_kohm=3.37325, ron_tau_ns=15.6582, steer_kick_mv=-0.927495, inject_035_mv=0.2387, inject_050_mv=0.1753, inject_065_mv=-0.0345, inject_085_mv=0.6338

droop at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold capacitor droop over the 6.4 us conversion | at most 0.5 | 0.035329 | LSB | ff_slowrc_70c_1v08 | 0.035329 | 0.035329 | met on the schematic |
droop ff_slowrc_70c_1v08: ron_max=350.29, hold_a=0.76427, hold_b=0.58493, i_sink=5.3441e-07, run_edge=1.1007e-06, hold_pre=0.80085, v0_035=0.34987, hi_035=0.34993, lo_035=0.34987, end_035=0.34993, v0_050=0.5003, hi_050=0.50033, lo_050=0.5003, v0_065=0.65045, hi_065=0.65045, lo_065=0.65045, v0_085=0.85101, hi_085=0.85101, lo_085=0.85093, droop_lsb=0.035329, droop_mv=0.0792, lsb_mv=2.2418, hold_current_low_pa=57.455, c_hold_pf=5.9596, ron_max_kohm=0.35029, ron_tau_ns=2.0876, steer_kick_mv=-0.76859, inject_035_mv=-0.1274, inject_050_mv=0.2974, inject_065_mv=0.4471 and 1 more

droop ff_slowrc_70c_1v08, as the deck printed: droop_lsb=0.035329, droop_mv=0.0792, lsb_mv=2.24179, hold_current_low_pa=57.4546, c_hold_pf=5.95963, ron_max_kohm=0.350294, ron_tau_ns=2.08762, steer_kick_mv=-0.76859, inject_035_mv=-0.1274, inject_050_mv=0.2974, inject_065_mv=0.4471, inject_085_mv=1.0091

droop at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold capacitor droop over the 6.4 us conversion | at most 0.5 | 0.0013828 | LSB | ss_0c_1v32 | 0.0013828 | 0.0013828 | met on the schematic |
droop ss_0c_1v32: ron_max=542.57, hold_a=0.76408, hold_b=0.58473, i_sink=5.1715e-07, run_edge=1.1007e-06, hold_pre=0.80025, v0_035=0.34967, hi_035=0.34967, lo_035=0.34967, end_035=0.34967, v0_050=0.50013, hi_050=0.50013, lo_050=0.50013, v0_065=0.65037, hi_065=0.65037, lo_065=0.65037, v0_085=0.85037, hi_085=0.85037, lo_085=0.85037, droop_lsb=0.0013828, droop_mv=0.0031, lsb_mv=2.2418, hold_current_low_pa=2.7934, c_hold_pf=5.767, ron_max_kohm=0.54258, ron_tau_ns=3.129, steer_kick_mv=-0.36795, inject_035_mv=-0.3294, inject_050_mv=0.1295, inject_065_mv=0.3669 and 1 more

droop ss_0c_1v32, as the deck printed: droop_lsb=0.0013828, droop_mv=0.0031, lsb_mv=2.24184, hold_current_low_pa=2.79341, c_hold_pf=5.76703, ron_max_kohm=0.542575, ron_tau_ns=3.12905, steer_kick_mv=-0.367949, inject_035_mv=-0.3294, inject_050_mv=0.1295, inject_065_mv=0.3669, inject_085_mv=0.3669

droop at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold capacitor droop over the 6.4 us conversion | at most 0.5 | 0.0045421 | LSB | fs_0c_1v08 | 0.0045421 | 0.0045421 | met on the schematic |
droop fs_0c_1v08: ron_max=1043.4, hold_a=0.75999, hold_b=0.56272, i_sink=5.1455e-07, run_edge=1.1007e-06, hold_pre=0.80044, v0_035=0.34994, hi_035=0.34994, lo_035=0.34994, end_035=0.34994, v0_050=0.50019, hi_050=0.50019, lo_050=0.50019, v0_065=0.65003, hi_065=0.65003, lo_065=0.65003, v0_085=0.85063, hi_085=0.85063, lo_085=0.85062, droop_lsb=0.0045421, droop_mv=0.0112, lsb_mv=2.4658, hold_current_low_pa=2.69, c_hold_pf=5.2169, ron_max_kohm=1.0434, ron_tau_ns=5.4434, steer_kick_mv=-1.0711, inject_035_mv=-0.0587, inject_050_mv=0.1945, inject_065_mv=0.0349 and 1 more

droop fs_0c_1v08, as the deck printed: droop_lsb=0.00454214, droop_mv=0.0112, lsb_mv=2.4658, hold_current_low_pa=2.68997, c_hold_pf=5.2169, ron_max_kohm=1.04342, ron_tau_ns=5.44342, steer_kick_mv=-1.07114, inject_035_mv=-0.0587, inject_050_mv=0.1945, inject_065_mv=0.0349, inject_085_mv=0.6299

droop at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold capacitor droop over the 6.4 us conversion | at most 0.5 | 0.020242 | LSB | sf_70c_1v08 | 0.020242 | 0.020242 | met on the schematic |
droop sf_70c_1v08: ron_max=602.62, hold_a=0.76074, hold_b=0.56352, i_sink=5.3073e-07, run_edge=1.1007e-06, hold_pre=0.80086, v0_035=0.35016, hi_035=0.35021, lo_035=0.35016, end_035=0.35021, v0_050=0.50038, hi_050=0.50042, lo_050=0.50038, v0_065=0.65036, hi_065=0.65038, lo_065=0.65036, v0_085=0.85107, hi_085=0.85107, lo_085=0.85105, droop_lsb=0.020242, droop_mv=0.0499, lsb_mv=2.4651, hold_current_low_pa=41.965, c_hold_pf=5.3823, ron_max_kohm=0.60262, ron_tau_ns=3.2435, steer_kick_mv=-0.75001, inject_035_mv=0.1576, inject_050_mv=0.3826, inject_065_mv=0.3611 and 1 more

droop sf_70c_1v08, as the deck printed: droop_lsb=0.0202421, droop_mv=0.0499, lsb_mv=2.46515, hold_current_low_pa=41.9655, c_hold_pf=5.38235, ron_max_kohm=0.602624, ron_tau_ns=3.24353, steer_kick_mv=-0.750014, inject_035_mv=0.1576, inject_050_mv=0.3826, inject_065_mv=0.3611, inject_085_mv=1.0683

csa_loop at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CSA loop phase margin with 2 pF and 20 pF strips | at least 55 | 82.991 | deg | ss_fastrc_0c cdet=2p | 82.991 | 104.81 | met on the schematic |
| Vds of the CSA's NMOS cascode above its Vdsat | at least 0 | 87.983 | mV | ss_fastrc_0c | 87.983 | 87.983 | met on the schematic |
| CSA loop gain at 1 MHz with 2 pF and 20 pF strips | at least 6 | 6.9118 | dB | ss_fastrc_0c cdet=20p | 6.9118 | 17.103 | met on the schematic |
csa_loop ss_fastrc_0c cdet=2p: fold_mv=206.5, cascode_margin_mv=87.983, f_cross=1.2834e+07, deg_cross=-97.009, pm_deg=82.991, f_cross_mhz=12.834, gain_1mhz=17.103, loop_1mhz_db=17.103
csa_loop ss_fastrc_0c cdet=20p: fold_mv=206.5, cascode_margin_mv=87.983, f_cross=3.6357e+06, deg_cross=-75.189, pm_deg=104.81, f_cross_mhz=3.6357, gain_1mhz=6.9118, loop_1mhz_db=6.9118
csa_loop ss_fastrc_0c: fold_mv=206.5, cascode_margin_mv=87.983, f_cross=6.2719e+06, deg_cross=-86.749, pm_deg=93.251, f_cross_mhz=6.2719, gain_1mhz=11.128, loop_1mhz_db=11.128

csa_loop ss_fastrc_0c, as the deck printed: fold_mv=206.499, cascode_margin_mv=87.9828, pm_deg=93.2505, f_cross_mhz=6.27193, loop_1mhz_db=11.1276

csa_loop at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CSA loop phase margin with 2 pF and 20 pF strips | at least 55 | 81.919 | deg | ff_slowrc_70c_1v08 cdet=2p | 81.919 | 102.7 | met on the schematic |
| Vds of the CSA's NMOS cascode above its Vdsat | at least 0 | 141.75 | mV | ff_slowrc_70c_1v08 | 141.75 | 141.75 | met on the schematic |
| CSA loop gain at 1 MHz with 2 pF and 20 pF strips | at least 6 | 6.5889 | dB | ff_slowrc_70c_1v08 cdet=20p | 6.5889 | 17.345 | met on the schematic |
csa_loop ff_slowrc_70c_1v08 cdet=2p: fold_mv=238.77, cascode_margin_mv=141.75, f_cross=1.0633e+07, deg_cross=-98.081, pm_deg=81.919, f_cross_mhz=10.633, gain_1mhz=17.345, loop_1mhz_db=17.345
csa_loop ff_slowrc_70c_1v08 cdet=20p: fold_mv=238.77, cascode_margin_mv=141.75, f_cross=2.9203e+06, deg_cross=-77.3, pm_deg=102.7, f_cross_mhz=2.9203, gain_1mhz=6.5889, loop_1mhz_db=6.5889
csa_loop ff_slowrc_70c_1v08: fold_mv=238.77, cascode_margin_mv=141.75, f_cross=5.043e+06, deg_cross=-88.036, pm_deg=91.964, f_cross_mhz=5.043, gain_1mhz=10.959, loop_1mhz_db=10.959

csa_loop ff_slowrc_70c_1v08, as the deck printed: fold_mv=238.774, cascode_margin_mv=141.75, pm_deg=91.9636, f_cross_mhz=5.04297, loop_1mhz_db=10.9591

csa_loop at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CSA loop phase margin with 2 pF and 20 pF strips | at least 55 | 81.119 | deg | ss_0c_1v32 cdet=2p | 81.119 | 99.582 | met on the schematic |
| Vds of the CSA's NMOS cascode above its Vdsat | at least 0 | 73.697 | mV | ss_0c_1v32 | 73.697 | 73.697 | met on the schematic |
| CSA loop gain at 1 MHz with 2 pF and 20 pF strips | at least 6 | 8.2004 | dB | ss_0c_1v32 cdet=20p | 8.2004 | 18.703 | met on the schematic |
csa_loop ss_0c_1v32 cdet=2p: fold_mv=222.18, cascode_margin_mv=73.697, f_cross=1.2858e+07, deg_cross=-98.881, pm_deg=81.119, f_cross_mhz=12.858, gain_1mhz=18.703, loop_1mhz_db=18.703
csa_loop ss_0c_1v32 cdet=20p: fold_mv=222.18, cascode_margin_mv=73.697, f_cross=3.6697e+06, deg_cross=-80.418, pm_deg=99.582, f_cross_mhz=3.6697, gain_1mhz=8.2004, loop_1mhz_db=8.2004
csa_loop ss_0c_1v32: fold_mv=222.18, cascode_margin_mv=73.697, f_cross=6.2131e+06, deg_cross=-90.189, pm_deg=89.811, f_cross_mhz=6.2131, gain_1mhz=12.504, loop_1mhz_db=12.504

csa_loop ss_0c_1v32, as the deck printed: fold_mv=222.178, cascode_margin_mv=73.6973, pm_deg=89.8112, f_cross_mhz=6.21308, loop_1mhz_db=12.5043

csa_loop at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CSA loop phase margin with 2 pF and 20 pF strips | at least 55 | 81.837 | deg | fs_0c_1v08 cdet=2p | 81.837 | 102.46 | met on the schematic |
| Vds of the CSA's NMOS cascode above its Vdsat | at least 0 | 83.996 | mV | fs_0c_1v08 | 83.996 | 83.996 | met on the schematic |
| CSA loop gain at 1 MHz with 2 pF and 20 pF strips | at least 6 | 7.3118 | dB | fs_0c_1v08 cdet=20p | 7.3118 | 17.799 | met on the schematic |
csa_loop fs_0c_1v08 cdet=2p: fold_mv=209.44, cascode_margin_mv=83.996, f_cross=1.2425e+07, deg_cross=-98.163, pm_deg=81.837, f_cross_mhz=12.425, gain_1mhz=17.799, loop_1mhz_db=17.799
csa_loop fs_0c_1v08 cdet=20p: fold_mv=209.44, cascode_margin_mv=83.996, f_cross=3.4783e+06, deg_cross=-77.544, pm_deg=102.46, f_cross_mhz=3.4783, gain_1mhz=7.3118, loop_1mhz_db=7.3118
csa_loop fs_0c_1v08: fold_mv=209.44, cascode_margin_mv=83.996, f_cross=5.9704e+06, deg_cross=-88.279, pm_deg=91.721, f_cross_mhz=5.9704, gain_1mhz=11.61, loop_1mhz_db=11.61

csa_loop fs_0c_1v08, as the deck printed: fold_mv=209.44, cascode_margin_mv=83.9963, pm_deg=91.7211, f_cross_mhz=5.97043, loop_1mhz_db=11.61

csa_loop at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CSA loop phase margin with 2 pF and 20 pF strips | at least 55 | 83.183 | deg | sf_70c_1v08 cdet=2p | 83.183 | 102.86 | met on the schematic |
| Vds of the CSA's NMOS cascode above its Vdsat | at least 0 | 103.22 | mV | sf_70c_1v08 | 103.22 | 103.22 | met on the schematic |
| CSA loop gain at 1 MHz with 2 pF and 20 pF strips | at least 6 | 7.2303 | dB | sf_70c_1v08 cdet=20p | 7.2303 | 17.386 | met on the schematic |
csa_loop sf_70c_1v08 cdet=2p: fold_mv=269.1, cascode_margin_mv=103.22, f_cross=1.2174e+07, deg_cross=-96.817, pm_deg=83.183, f_cross_mhz=12.174, gain_1mhz=17.386, loop_1mhz_db=17.386
csa_loop sf_70c_1v08 cdet=20p: fold_mv=269.1, cascode_margin_mv=103.22, f_cross=3.5149e+06, deg_cross=-77.142, pm_deg=102.86, f_cross_mhz=3.5149, gain_1mhz=7.2303, loop_1mhz_db=7.2303
csa_loop sf_70c_1v08: fold_mv=269.1, cascode_margin_mv=103.22, f_cross=5.9894e+06, deg_cross=-88.045, pm_deg=91.955, f_cross_mhz=5.9894, gain_1mhz=11.439, loop_1mhz_db=11.439

csa_loop sf_70c_1v08, as the deck printed: fold_mv=269.095, cascode_margin_mv=103.224, pm_deg=91.9547, f_cross_mhz=5.98944, loop_1mhz_db=11.4393

shaper_loop at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper amplifier loop phase margin in its CR-RC feedback | at least 55 | 64.296 | deg | ss_fastrc_0c | 64.296 | 64.296 | met on the schematic |
shaper_loop ss_fastrc_0c: f_cross=1.108e+07, deg_cross=-115.7, pm_deg=64.296, f_cross_mhz=11.081

shaper_loop ss_fastrc_0c, as the deck printed: pm_deg=64.2956, f_cross_mhz=11.0805

shaper_loop at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper amplifier loop phase margin in its CR-RC feedback | at least 55 | 64.991 | deg | ff_slowrc_70c_1v08 | 64.991 | 64.991 | met on the schematic |
shaper_loop ff_slowrc_70c_1v08: f_cross=9.1547e+06, deg_cross=-115.01, pm_deg=64.991, f_cross_mhz=9.1547

shaper_loop ff_slowrc_70c_1v08, as the deck printed: pm_deg=64.9914, f_cross_mhz=9.15468

shaper_loop at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper amplifier loop phase margin in its CR-RC feedback | at least 55 | 64.075 | deg | ss_0c_1v32 | 64.075 | 64.075 | met on the schematic |
shaper_loop ss_0c_1v32: f_cross=1.0115e+07, deg_cross=-115.92, pm_deg=64.075, f_cross_mhz=10.116

shaper_loop ss_0c_1v32, as the deck printed: pm_deg=64.0752, f_cross_mhz=10.1155

shaper_loop at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper amplifier loop phase margin in its CR-RC feedback | at least 55 | 64.21 | deg | fs_0c_1v08 | 64.21 | 64.21 | met on the schematic |
shaper_loop fs_0c_1v08: f_cross=1.0572e+07, deg_cross=-115.79, pm_deg=64.21, f_cross_mhz=10.572

shaper_loop fs_0c_1v08, as the deck printed: pm_deg=64.2099, f_cross_mhz=10.5723

shaper_loop at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper amplifier loop phase margin in its CR-RC feedback | at least 55 | 65.364 | deg | sf_70c_1v08 | 65.364 | 65.364 | met on the schematic |
shaper_loop sf_70c_1v08: f_cross=9.4161e+06, deg_cross=-114.64, pm_deg=65.364, f_cross_mhz=9.4161

shaper_loop sf_70c_1v08, as the deck printed: pm_deg=65.3636, f_cross_mhz=9.41605

peaking at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper peaking time with a 10 pF strip | at least 0.7, at most 1.3 | 0.8311 | us | ss_fastrc_0c | 0.8311 | 0.8311 | met on the schematic |
| Movement of vref_sh while the shaper forms a 16 fC pulse, after its first 300 ns | at most 0.1 | 0.0055047 | mV | ss_fastrc_0c | 0.0055047 | 0.0055047 | met on the schematic |
| Held amplitude for 8 fC against the line from 0 to 16 fC | at least -0.5, at most 0.5 | -0.014566 | LSB | ss_fastrc_0c | -0.014566 | -0.014566 | met on the schematic |
peaking ss_fastrc_0c: strip_current_na=0.20066, csa_shift_mv=5.6642, base=0.34414, peak=0.57332, tpk=2.8311e-06, tpeak_us=0.8311, peak_8fc_mv=229.18, csa_base=0.39826, csa_top=0.42809, t_hi=6.8502e-06, t_lo=1.8058e-05, tau_f_us=11.427, held=0.34433..0.79355, run_a=0.54127, run_b=0.43266, held_vs_peak_pct=-1.9263, lsb_mv=2.7152, held_16fc_mv=449.22, held_8fc_dev_lsb=-0.014566, ref_before=0.34526, ref_worst=5.5047e-06, ref_edge=0.00025253, vref_sh_swing_mv=0.0055047, vref_sh_edge_mv=0.25253, tail_top=0.84645, shaper_tail_margin_mv=71.553

peaking ss_fastrc_0c, as the deck printed: strip_current_na=0.200657, csa_shift_mv=5.66424, tpeak_us=0.831103, peak_8fc_mv=229.177, tau_f_us=11.4267, held_vs_peak_pct=-1.92628, lsb_mv=2.71518, held_16fc_mv=449.221, held_8fc_dev_lsb=-0.0145663, vref_sh_swing_mv=0.00550471, vref_sh_edge_mv=0.252534, shaper_tail_margin_mv=71.5535

peaking at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper peaking time with a 10 pF strip | at least 0.7, at most 1.3 | 1.199 | us | ff_slowrc_70c_1v08 | 1.199 | 1.199 | met on the schematic |
| Movement of vref_sh while the shaper forms a 16 fC pulse, after its first 300 ns | at most 0.1 | 0.0016092 | mV | ff_slowrc_70c_1v08 | 0.0016092 | 0.0016092 | met on the schematic |
| Held amplitude for 8 fC against the line from 0 to 16 fC | at least -0.5, at most 0.5 | -0.16598 | LSB | ff_slowrc_70c_1v08 | -0.16598 | -0.16598 | met on the schematic |
peaking ff_slowrc_70c_1v08: strip_current_na=0.20082, csa_shift_mv=4.7974, base=0.35202, peak=0.54513, tpk=3.199e-06, tpeak_us=1.199, peak_8fc_mv=193.11, csa_base=0.50913, csa_top=0.53369, t_hi=6.9503e-06, t_lo=1.8136e-05, tau_f_us=11.404, held=0.35206..0.73204, run_a=0.51958, run_b=0.43036, held_vs_peak_pct=-1.7865, lsb_mv=2.2304, held_16fc_mv=379.98, held_8fc_dev_lsb=-0.16598, ref_before=0.35603, ref_worst=1.6092e-06, ref_edge=0.00021414, vref_sh_swing_mv=0.0016092, vref_sh_edge_mv=0.21414, tail_top=0.71949, shaper_tail_margin_mv=167.94

peaking ff_slowrc_70c_1v08, as the deck printed: strip_current_na=0.20082, csa_shift_mv=4.79743, tpeak_us=1.19904, peak_8fc_mv=193.114, tau_f_us=11.404, held_vs_peak_pct=-1.78646, lsb_mv=2.23045, held_16fc_mv=379.978, held_8fc_dev_lsb=-0.165975, vref_sh_swing_mv=0.00160922, vref_sh_edge_mv=0.214144, shaper_tail_margin_mv=167.936

peaking at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper peaking time with a 10 pF strip | at least 0.7, at most 1.3 | 1.1678 | us | ss_0c_1v32 | 1.1678 | 1.1678 | met on the schematic |
| Movement of vref_sh while the shaper forms a 16 fC pulse, after its first 300 ns | at most 0.1 | 0.0018467 | mV | ss_0c_1v32 | 0.0018467 | 0.0018467 | met on the schematic |
| Held amplitude for 8 fC against the line from 0 to 16 fC | at least -0.5, at most 0.5 | -0.023169 | LSB | ss_0c_1v32 | -0.023169 | -0.023169 | met on the schematic |
peaking ss_0c_1v32: strip_current_na=0.20091, csa_shift_mv=6.3031, base=0.35419, peak=0.55059, tpk=3.1678e-06, tpeak_us=1.1678, peak_8fc_mv=196.4, csa_base=0.39915, csa_top=0.42418, t_hi=8.1897e-06, t_lo=2.3107e-05, tau_f_us=15.209, held=0.35428..0.74177, run_a=0.52637, run_b=0.43729, held_vs_peak_pct=-1.3325, lsb_mv=2.2271, held_16fc_mv=387.49, held_8fc_dev_lsb=-0.023169, ref_before=0.35535, ref_worst=1.8467e-06, ref_edge=0.00022441, vref_sh_swing_mv=0.0018467, vref_sh_edge_mv=0.22441, tail_top=0.84781, shaper_tail_margin_mv=314.82

peaking ss_0c_1v32, as the deck printed: strip_current_na=0.200914, csa_shift_mv=6.30307, tpeak_us=1.16781, peak_8fc_mv=196.396, tau_f_us=15.2093, held_vs_peak_pct=-1.33252, lsb_mv=2.22707, held_16fc_mv=387.493, held_8fc_dev_lsb=-0.0231695, vref_sh_swing_mv=0.00184666, vref_sh_edge_mv=0.22441, shaper_tail_margin_mv=314.825

peaking at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper peaking time with a 10 pF strip | at least 0.7, at most 1.3 | 0.99217 | us | fs_0c_1v08 | 0.99217 | 0.99217 | met on the schematic |
| Movement of vref_sh while the shaper forms a 16 fC pulse, after its first 300 ns | at most 0.1 | 0.0019365 | mV | fs_0c_1v08 | 0.0019365 | 0.0019365 | met on the schematic |
| Held amplitude for 8 fC against the line from 0 to 16 fC | at least -0.5, at most 0.5 | -0.11377 | LSB | fs_0c_1v08 | -0.11377 | -0.11377 | met on the schematic |
peaking fs_0c_1v08: strip_current_na=0.20069, csa_shift_mv=6.0293, base=0.34892, peak=0.5606, tpk=2.9922e-06, tpeak_us=0.99217, peak_8fc_mv=211.68, csa_base=0.39795, csa_top=0.42516, t_hi=7.5786e-06, t_lo=2.0651e-05, tau_f_us=13.328, held=0.34897..0.77206, run_a=0.53547, run_b=0.4375, held_vs_peak_pct=-0.17021, lsb_mv=2.4492, held_16fc_mv=423.08, held_8fc_dev_lsb=-0.11377, ref_before=0.35029, ref_worst=1.9365e-06, ref_edge=0.00023248, vref_sh_swing_mv=0.0019365, vref_sh_edge_mv=0.23248, tail_top=0.82182, shaper_tail_margin_mv=99.422

peaking fs_0c_1v08, as the deck printed: strip_current_na=0.200689, csa_shift_mv=6.0293, tpeak_us=0.992166, peak_8fc_mv=211.678, tau_f_us=13.3281, held_vs_peak_pct=-0.170211, lsb_mv=2.44918, held_16fc_mv=423.085, held_8fc_dev_lsb=-0.113773, vref_sh_swing_mv=0.00193653, vref_sh_edge_mv=0.23248, shaper_tail_margin_mv=99.4216

peaking at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper peaking time with a 10 pF strip | at least 0.7, at most 1.3 | 1.0015 | us | sf_70c_1v08 | 1.0015 | 1.0015 | met on the schematic |
| Movement of vref_sh while the shaper forms a 16 fC pulse, after its first 300 ns | at most 0.1 | 0.0019039 | mV | sf_70c_1v08 | 0.0019039 | 0.0019039 | met on the schematic |
| Held amplitude for 8 fC against the line from 0 to 16 fC | at least -0.5, at most 0.5 | -0.40727 | LSB | sf_70c_1v08 | -0.40727 | -0.40727 | met on the schematic |
peaking sf_70c_1v08: strip_current_na=0.20078, csa_shift_mv=5.3624, base=0.34895, peak=0.55584, tpk=3.0015e-06, tpeak_us=1.0015, peak_8fc_mv=206.89, csa_base=0.50171, csa_top=0.52859, t_hi=6.9092e-06, t_lo=1.8492e-05, tau_f_us=11.81, held=0.34915..0.76425, run_a=0.53123, run_b=0.43331, held_vs_peak_pct=-0.065446, lsb_mv=2.4479, held_16fc_mv=415.11, held_8fc_dev_lsb=-0.40727, ref_before=0.35093, ref_worst=1.9039e-06, ref_edge=0.00024442, vref_sh_swing_mv=0.0019039, vref_sh_edge_mv=0.24442, tail_top=0.74599, shaper_tail_margin_mv=137.94

peaking sf_70c_1v08, as the deck printed: strip_current_na=0.200782, csa_shift_mv=5.36243, tpeak_us=1.00146, peak_8fc_mv=206.887, tau_f_us=11.8096, held_vs_peak_pct=-0.0654464, lsb_mv=2.44787, held_16fc_mv=415.108, held_8fc_dev_lsb=-0.407272, vref_sh_swing_mv=0.00190393, vref_sh_edge_mv=0.244422, shaper_tail_margin_mv=137.935

enc at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage | at most 900 | 480.97 | e | ss_fastrc_0c | 480.97 | 480.97 | met on the schematic |
| Equivalent noise charge, stretch goal | at most 700 | 480.97 | e | ss_fastrc_0c | 480.97 | 480.97 | met on the schematic (stretch) |
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage, the quieter front end | at most 550 | 480.97 | e | ss_fastrc_0c | 480.97 | 480.97 | met on the schematic |
enc ss_fastrc_0c: strip_current_na=0.20066, noise_uv=2202, base=0.34414, csa_base=0.39826, peak=0.45844, baseline_shift_mv=0.0003, gain_uv_per_e=4.5782, enc_e=480.97

enc ss_fastrc_0c, as the deck printed: strip_current_na=0.200657, noise_uv=2201.98, baseline_shift_mv=0.0003, gain_uv_per_e=4.57819, enc_e=480.971

enc at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage | at most 900 | 593.52 | e | ff_slowrc_70c_1v08 | 593.52 | 593.52 | met on the schematic |
| Equivalent noise charge, stretch goal | at most 700 | 593.52 | e | ff_slowrc_70c_1v08 | 593.52 | 593.52 | met on the schematic (stretch) |
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage, the quieter front end | at most 550 | 593.52 | e | ff_slowrc_70c_1v08 | 593.52 | 593.52 | missed on the schematic |
enc ff_slowrc_70c_1v08: strip_current_na=0.20082, noise_uv=2290.1, base=0.35201, csa_base=0.50913, peak=0.44834, baseline_shift_mv=0.0031, gain_uv_per_e=3.8586, enc_e=593.52

enc ff_slowrc_70c_1v08, as the deck printed: strip_current_na=0.20082, noise_uv=2290.14, baseline_shift_mv=0.0031, gain_uv_per_e=3.85858, enc_e=593.518

enc at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage | at most 900 | 493.77 | e | ss_0c_1v32 | 493.77 | 493.77 | met on the schematic |
| Equivalent noise charge, stretch goal | at most 700 | 493.77 | e | ss_0c_1v32 | 493.77 | 493.77 | met on the schematic (stretch) |
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage, the quieter front end | at most 550 | 493.77 | e | ss_0c_1v32 | 493.77 | 493.77 | met on the schematic |
enc ss_0c_1v32: strip_current_na=0.20091, noise_uv=1939.1, base=0.35419, csa_base=0.39915, peak=0.45224, baseline_shift_mv=0.0006, gain_uv_per_e=3.9271, enc_e=493.77

enc ss_0c_1v32, as the deck printed: strip_current_na=0.200914, noise_uv=1939.09, baseline_shift_mv=0.0006, gain_uv_per_e=3.92708, enc_e=493.775

enc at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage | at most 900 | 489.94 | e | fs_0c_1v08 | 489.94 | 489.94 | met on the schematic |
| Equivalent noise charge, stretch goal | at most 700 | 489.94 | e | fs_0c_1v08 | 489.94 | 489.94 | met on the schematic (stretch) |
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage, the quieter front end | at most 550 | 489.94 | e | fs_0c_1v08 | 489.94 | 489.94 | met on the schematic |
enc fs_0c_1v08: strip_current_na=0.20069, noise_uv=2073.1, base=0.34892, csa_base=0.39795, peak=0.45456, baseline_shift_mv=0.0007, gain_uv_per_e=4.2313, enc_e=489.94

enc fs_0c_1v08, as the deck printed: strip_current_na=0.200689, noise_uv=2073.06, baseline_shift_mv=0.0007, gain_uv_per_e=4.23127, enc_e=489.939

enc at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage | at most 900 | 554.31 | e | sf_70c_1v08 | 554.31 | 554.31 | met on the schematic |
| Equivalent noise charge, stretch goal | at most 700 | 554.31 | e | sf_70c_1v08 | 554.31 | 554.31 | met on the schematic (stretch) |
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage, the quieter front end | at most 550 | 554.31 | e | sf_70c_1v08 | 554.31 | 554.31 | missed on the schematic |
enc sf_70c_1v08: strip_current_na=0.20078, noise_uv=2286.9, base=0.34895, csa_base=0.50171, peak=0.45195, baseline_shift_mv=0.0003, gain_uv_per_e=4.1257, enc_e=554.31

enc sf_70c_1v08, as the deck printed: strip_current_na=0.200782, noise_uv=2286.91, baseline_shift_mv=0.0003, gain_uv_per_e=4.12569, enc_e=554.31

tail at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 0.69977 | LSB | ss_fastrc_0c sample 7 | -0.32856 | 0.69977 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | 0.39698 | LSB | ss_fastrc_0c sample 7 | -0.03144 | 0.39698 | met on the schematic |
tail ss_fastrc_0c mismatch: run_a=0.33271..0.33592(sigma 0.000877), run_b=0.28902..0.29308(sigma 0.000977), lsb_mv=2.6672..2.7306(sigma 0.0168), base=0.34198..0.34526(sigma 0.000872), at_10us=0.34349..0.34682(sigma 0.000865), at_20us=0.34279..0.346(sigma 0.000873), tail_10us_lsb=-0.32856..0.69977(sigma 0.256), tail_20us_lsb=-0.03144..0.39698(sigma 0.114)

tail at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 0.64316 | LSB | ff_slowrc_70c_1v08 sample 7 | -0.40402 | 0.64316 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -0.29168 | LSB | ff_slowrc_70c_1v08 sample 12 | -0.29168 | 0.20257 | met on the schematic |
tail ff_slowrc_70c_1v08 mismatch: run_a=0.34253..0.3459(sigma 0.000792), run_b=0.3066..0.30987(sigma 0.000826), lsb_mv=2.2191..2.263(sigma 0.0114), base=0.3504..0.35316(sigma 0.00076), at_10us=0.35076..0.35461(sigma 0.000898), at_20us=0.35009..0.35362(sigma 0.000802), tail_10us_lsb=-0.40402..0.64316(sigma 0.276), tail_20us_lsb=-0.29168..0.20257(sigma 0.129)

tail at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 0.87313 | LSB | ss_0c_1v32 sample 7 | -0.45985 | 0.87313 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -0.37728 | LSB | ss_0c_1v32 sample 17 | -0.37728 | 0.36815 | met on the schematic |
tail ss_0c_1v32 mismatch: run_a=0.34534..0.34861(sigma 0.000849), run_b=0.30904..0.31258(sigma 0.000911), lsb_mv=2.2161..2.2689(sigma 0.0138), base=0.35204..0.35527(sigma 0.00088), at_10us=0.35361..0.3569(sigma 0.000877), at_20us=0.35253..0.35576(sigma 0.000849), tail_10us_lsb=-0.45985..0.87313(sigma 0.335), tail_20us_lsb=-0.37728..0.36815(sigma 0.187)

tail at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 0.62284 | LSB | fs_0c_1v08 sample 7 | -0.45257 | 0.62284 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | 0.3445 | LSB | fs_0c_1v08 sample 7 | -0.19455 | 0.3445 | met on the schematic |
tail fs_0c_1v08 mismatch: run_a=0.33856..0.34174(sigma 0.000764), run_b=0.29887..0.30227(sigma 0.000814), lsb_mv=2.4246..2.4806(sigma 0.0151), base=0.34713..0.34994(sigma 0.000734), at_10us=0.34804..0.35148(sigma 0.000875), at_20us=0.34763..0.35079(sigma 0.000773), tail_10us_lsb=-0.45257..0.62284(sigma 0.284), tail_20us_lsb=-0.19455..0.3445(sigma 0.14)

tail at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 0.61141 | LSB | sf_70c_1v08 sample 7 | -0.24439 | 0.61141 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | 0.35947 | LSB | sf_70c_1v08 sample 7 | -0.029085 | 0.35947 | met on the schematic |
tail sf_70c_1v08 mismatch: run_a=0.33887..0.34221(sigma 0.000927), run_b=0.29922..0.30306(sigma 0.000995), lsb_mv=2.4326..2.4794(sigma 0.0124), base=0.34684..0.35007(sigma 0.000917), at_10us=0.34761..0.35135(sigma 0.0009), at_20us=0.34721..0.35073(sigma 0.000924), tail_10us_lsb=-0.24439..0.61141(sigma 0.214), tail_20us_lsb=-0.029085..0.35947(sigma 0.103)

transfer at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code span for 16 fC above the 0 fC code, typical corner | at least 150, at most 210 | 165 | codes | ss_fastrc_0c | 165 | 165 | met on the schematic |
| Smallest code step between successive charges of 0, 2, 4, 8 and 16 fC | at least 1 | 20 | codes | ss_fastrc_0c | 20 | 20 | met on the schematic |
| Code for 0 fC | at least 4, at most 40 | 20 | codes | ss_fastrc_0c | 20 | 20 | met on the schematic |
| Code span for 16 fC above the 0 fC code | at least 150, at most 210 | 165 | codes | ss_fastrc_0c | 165 | 165 | met on the schematic |
| Overflow flag after converting 16 fC | at most 0 | 0 |  | ss_fastrc_0c | 0 | 0 | met on the schematic |
transfer ss_fastrc_0c: base_csa=0.39826..0.41754, base_ref=0.3941..0.39414, csa_baseline_0fc_mv=4.1237, level=2.1097e-09..1.08, code_0fc=20, csa_baseline_2fc_mv=4.1229, code_2fc=41, csa_baseline_4fc_mv=7.9237, code_4fc=61, csa_baseline_8fc_mv=13.188, code_8fc=103, csa_baseline_16fc_mv=23.448, code_16fc=185, pedestal_codes=20, span_16fc_codes=165, min_step_codes=20, overflow_16fc=0

transfer ss_fastrc_0c, as the deck printed: csa_baseline_0fc_mv=4.1237, code_0fc=20, csa_baseline_2fc_mv=4.1229, code_2fc=41, csa_baseline_4fc_mv=7.9237, code_4fc=61, csa_baseline_8fc_mv=13.1881, code_8fc=103, csa_baseline_16fc_mv=23.4477, code_16fc=185, pedestal_codes=20, span_16fc_codes=165, min_step_codes=20, overflow_16fc=0

transfer at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code span for 16 fC above the 0 fC code, typical corner | at least 150, at most 210 | 170 | codes | ff_slowrc_70c_1v08 | 170 | 170 | met on the schematic |
| Smallest code step between successive charges of 0, 2, 4, 8 and 16 fC | at least 1 | 21 | codes | ff_slowrc_70c_1v08 | 21 | 21 | met on the schematic |
| Code for 0 fC | at least 4, at most 40 | 27 | codes | ff_slowrc_70c_1v08 | 27 | 27 | met on the schematic |
| Code span for 16 fC above the 0 fC code | at least 150, at most 210 | 170 | codes | ff_slowrc_70c_1v08 | 170 | 170 | met on the schematic |
| Overflow flag after converting 16 fC | at most 0 | 0 |  | ff_slowrc_70c_1v08 | 0 | 0 | met on the schematic |
transfer ff_slowrc_70c_1v08: base_csa=0.50913..0.52497, base_ref=0.50094..0.50099, csa_baseline_0fc_mv=8.1434, level=2.7221e-06..1.08, code_0fc=27, csa_baseline_2fc_mv=8.1429, code_2fc=48, csa_baseline_4fc_mv=11.357, code_4fc=69, csa_baseline_8fc_mv=15.779, code_8fc=112, csa_baseline_16fc_mv=24.03, code_16fc=197, pedestal_codes=27, span_16fc_codes=170, min_step_codes=21, overflow_16fc=0

transfer ff_slowrc_70c_1v08, as the deck printed: csa_baseline_0fc_mv=8.1434, code_0fc=27, csa_baseline_2fc_mv=8.1429, code_2fc=48, csa_baseline_4fc_mv=11.3568, code_4fc=69, csa_baseline_8fc_mv=15.7791, code_8fc=112, csa_baseline_16fc_mv=24.0303, code_16fc=197, pedestal_codes=27, span_16fc_codes=170, min_step_codes=21, overflow_16fc=0

