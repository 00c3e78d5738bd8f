# Crossings: written by make crossings on commit 6d220c9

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
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.69592 | LSB | ss_fastrc_0c, sigma of 20 samples | 0.69592 | 0.69592 | met on the schematic |
pedestal ss_fastrc_0c mismatch: baseline_v=0.34204..0.34532(sigma 0.000874), holder_offset_mv=-3.2583..0.24992(sigma 0.92), vref_sh_mv=43.791..44.843(sigma 0.286), vh_v=0.34862..0.47464(sigma 0.0342), sink_current_na=393.63..403.31(sigma 2.49), c_hold_pf=3.6592..3.6611(sigma 0.000522), trip=0.29695..0.30255(sigma 0.00173), trip_v=0.29695..0.30255(sigma 0.00173), lsb_mv=2.6886..2.7541(sigma 0.017), pedestal_lsb=15.139..17.311(sigma 0.696)

pedestal at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.79706 | LSB | ff_slowrc_70c_1v08, sigma of 20 samples | 0.79706 | 0.79706 | met on the schematic |
pedestal ff_slowrc_70c_1v08 mismatch: baseline_v=0.35043..0.35319(sigma 0.000771), holder_offset_mv=-5.7042..-2.5069(sigma 0.822), vref_sh_mv=54.503..55.606(sigma 0.296), vh_v=0.31252..0.44846(sigma 0.037), sink_current_na=395.21..403.32(sigma 2.06), c_hold_pf=4.4638..4.4661(sigma 0.000621), trip=0.29785..0.30345(sigma 0.00172), trip_v=0.29785..0.30345(sigma 0.00172), lsb_mv=2.2128..2.2577(sigma 0.0115), pedestal_lsb=21.819..24.096(sigma 0.797)

pedestal at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.84921 | LSB | ss_0c_1v32, sigma of 20 samples | 0.84921 | 0.84921 | met on the schematic |
pedestal ss_0c_1v32 mismatch: baseline_v=0.35211..0.35535(sigma 0.000881), holder_offset_mv=-3.2872..0.2337(sigma 0.926), vref_sh_mv=53.728..55.018(sigma 0.351), vh_v=0.34725..0.48846(sigma 0.0383), sink_current_na=393.63..403.31(sigma 2.49), c_hold_pf=4.4608..4.4634(sigma 0.00065), trip=0.29705..0.30265(sigma 0.00173), trip_v=0.29705..0.30265(sigma 0.00173), lsb_mv=2.2054..2.259(sigma 0.0139), pedestal_lsb=22.867..25.57(sigma 0.849)

pedestal at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.71745 | LSB | fs_0c_1v08, sigma of 20 samples | 0.71745 | 0.71745 | met on the schematic |
pedestal fs_0c_1v08 mismatch: baseline_v=0.3472..0.34996(sigma 0.000731), holder_offset_mv=-3.1302..0.032551(sigma 0.789), vref_sh_mv=48.74..49.919(sigma 0.32), vh_v=0.3145..0.4439(sigma 0.0349), sink_current_na=393.89..403.61(sigma 2.5), c_hold_pf=4.0602..4.0625(sigma 0.000585), trip=0.29765..0.30325(sigma 0.00172), trip_v=0.29765..0.30325(sigma 0.00172), lsb_mv=2.4247..2.4838(sigma 0.0153), pedestal_lsb=18.621..20.744(sigma 0.717)

pedestal at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.78289 | LSB | sf_70c_1v08, sigma of 20 samples | 0.78289 | 0.78289 | met on the schematic |
pedestal sf_70c_1v08 mismatch: baseline_v=0.34695..0.35017(sigma 0.000931), holder_offset_mv=-4.0253..-0.60042(sigma 0.975), vref_sh_mv=49.476..50.469(sigma 0.267), vh_v=0.34771..0.4758(sigma 0.0358), sink_current_na=394.74..402.93(sigma 2.06), c_hold_pf=4.063..4.065(sigma 0.000558), trip=0.29675..0.30245(sigma 0.00176), trip_v=0.29675..0.30245(sigma 0.00176), lsb_mv=2.4282..2.4781(sigma 0.0126), pedestal_lsb=18.845..21.211(sigma 0.783)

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
| CSA loop phase margin with 2 pF and 20 pF strips | at least 55 | 82.992 | deg | ss_fastrc_0c cdet=2p | 82.992 | 104.81 | met on the schematic |
| Vds of the CSA's NMOS cascode above its Vdsat | at least 0 | 87.982 | mV | ss_fastrc_0c | 87.982 | 87.982 | met on the schematic |
| CSA loop gain at 1 MHz with 2 pF and 20 pF strips | at least 6 | 6.9119 | dB | ss_fastrc_0c cdet=20p | 6.9119 | 17.103 | met on the schematic |
csa_loop ss_fastrc_0c cdet=2p: fold_mv=206.5, cascode_margin_mv=87.982, f_cross=1.2834e+07, deg_cross=-97.008, pm_deg=82.992, f_cross_mhz=12.834, gain_1mhz=17.103, loop_1mhz_db=17.103
csa_loop ss_fastrc_0c cdet=20p: fold_mv=206.5, cascode_margin_mv=87.982, f_cross=3.6357e+06, deg_cross=-75.189, pm_deg=104.81, f_cross_mhz=3.6357, gain_1mhz=6.9119, loop_1mhz_db=6.9119
csa_loop ss_fastrc_0c: fold_mv=206.5, cascode_margin_mv=87.982, f_cross=6.2718e+06, deg_cross=-86.749, pm_deg=93.251, f_cross_mhz=6.2718, gain_1mhz=11.128, loop_1mhz_db=11.128

csa_loop ss_fastrc_0c, as the deck printed: fold_mv=206.499, cascode_margin_mv=87.9818, pm_deg=93.2511, f_cross_mhz=6.27178, loop_1mhz_db=11.1277

csa_loop at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CSA loop phase margin with 2 pF and 20 pF strips | at least 55 | 81.92 | deg | ff_slowrc_70c_1v08 cdet=2p | 81.92 | 102.7 | met on the schematic |
| Vds of the CSA's NMOS cascode above its Vdsat | at least 0 | 141.75 | mV | ff_slowrc_70c_1v08 | 141.75 | 141.75 | met on the schematic |
| CSA loop gain at 1 MHz with 2 pF and 20 pF strips | at least 6 | 6.5888 | dB | ff_slowrc_70c_1v08 cdet=20p | 6.5888 | 17.345 | met on the schematic |
csa_loop ff_slowrc_70c_1v08 cdet=2p: fold_mv=238.77, cascode_margin_mv=141.75, f_cross=1.0633e+07, deg_cross=-98.08, pm_deg=81.92, f_cross_mhz=10.633, gain_1mhz=17.345, loop_1mhz_db=17.345
csa_loop ff_slowrc_70c_1v08 cdet=20p: fold_mv=238.77, cascode_margin_mv=141.75, f_cross=2.9202e+06, deg_cross=-77.299, pm_deg=102.7, f_cross_mhz=2.9202, gain_1mhz=6.5888, loop_1mhz_db=6.5888
csa_loop ff_slowrc_70c_1v08: fold_mv=238.77, cascode_margin_mv=141.75, f_cross=5.0427e+06, deg_cross=-88.035, pm_deg=91.965, f_cross_mhz=5.0427, gain_1mhz=10.959, loop_1mhz_db=10.959

csa_loop ff_slowrc_70c_1v08, as the deck printed: fold_mv=238.774, cascode_margin_mv=141.747, pm_deg=91.9646, f_cross_mhz=5.04275, loop_1mhz_db=10.959

csa_loop at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CSA loop phase margin with 2 pF and 20 pF strips | at least 55 | 81.119 | deg | ss_0c_1v32 cdet=2p | 81.119 | 99.583 | met on the schematic |
| Vds of the CSA's NMOS cascode above its Vdsat | at least 0 | 73.694 | mV | ss_0c_1v32 | 73.694 | 73.694 | met on the schematic |
| CSA loop gain at 1 MHz with 2 pF and 20 pF strips | at least 6 | 8.2004 | dB | ss_0c_1v32 cdet=20p | 8.2004 | 18.703 | met on the schematic |
csa_loop ss_0c_1v32 cdet=2p: fold_mv=222.18, cascode_margin_mv=73.694, f_cross=1.2858e+07, deg_cross=-98.881, pm_deg=81.119, f_cross_mhz=12.858, gain_1mhz=18.703, loop_1mhz_db=18.703
csa_loop ss_0c_1v32 cdet=20p: fold_mv=222.18, cascode_margin_mv=73.694, f_cross=3.6696e+06, deg_cross=-80.417, pm_deg=99.583, f_cross_mhz=3.6696, gain_1mhz=8.2004, loop_1mhz_db=8.2004
csa_loop ss_0c_1v32: fold_mv=222.18, cascode_margin_mv=73.694, f_cross=6.2129e+06, deg_cross=-90.188, pm_deg=89.812, f_cross_mhz=6.2129, gain_1mhz=12.504, loop_1mhz_db=12.504

csa_loop ss_0c_1v32, as the deck printed: fold_mv=222.178, cascode_margin_mv=73.6943, pm_deg=89.8119, f_cross_mhz=6.21293, loop_1mhz_db=12.5043

csa_loop at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CSA loop phase margin with 2 pF and 20 pF strips | at least 55 | 81.837 | deg | fs_0c_1v08 cdet=2p | 81.837 | 102.46 | met on the schematic |
| Vds of the CSA's NMOS cascode above its Vdsat | at least 0 | 83.997 | mV | fs_0c_1v08 | 83.997 | 83.997 | met on the schematic |
| CSA loop gain at 1 MHz with 2 pF and 20 pF strips | at least 6 | 7.3118 | dB | fs_0c_1v08 cdet=20p | 7.3118 | 17.799 | met on the schematic |
csa_loop fs_0c_1v08 cdet=2p: fold_mv=209.44, cascode_margin_mv=83.997, f_cross=1.2425e+07, deg_cross=-98.163, pm_deg=81.837, f_cross_mhz=12.425, gain_1mhz=17.799, loop_1mhz_db=17.799
csa_loop fs_0c_1v08 cdet=20p: fold_mv=209.44, cascode_margin_mv=83.997, f_cross=3.4782e+06, deg_cross=-77.543, pm_deg=102.46, f_cross_mhz=3.4782, gain_1mhz=7.3118, loop_1mhz_db=7.3118
csa_loop fs_0c_1v08: fold_mv=209.44, cascode_margin_mv=83.997, f_cross=5.9703e+06, deg_cross=-88.278, pm_deg=91.722, f_cross_mhz=5.9703, gain_1mhz=11.61, loop_1mhz_db=11.61

csa_loop fs_0c_1v08, as the deck printed: fold_mv=209.44, cascode_margin_mv=83.9973, pm_deg=91.7218, f_cross_mhz=5.97026, loop_1mhz_db=11.6101

csa_loop at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CSA loop phase margin with 2 pF and 20 pF strips | at least 55 | 83.184 | deg | sf_70c_1v08 cdet=2p | 83.184 | 102.86 | met on the schematic |
| Vds of the CSA's NMOS cascode above its Vdsat | at least 0 | 103.23 | mV | sf_70c_1v08 | 103.23 | 103.23 | met on the schematic |
| CSA loop gain at 1 MHz with 2 pF and 20 pF strips | at least 6 | 7.2304 | dB | sf_70c_1v08 cdet=20p | 7.2304 | 17.386 | met on the schematic |
csa_loop sf_70c_1v08 cdet=2p: fold_mv=269.1, cascode_margin_mv=103.23, f_cross=1.2174e+07, deg_cross=-96.816, pm_deg=83.184, f_cross_mhz=12.174, gain_1mhz=17.386, loop_1mhz_db=17.386
csa_loop sf_70c_1v08 cdet=20p: fold_mv=269.1, cascode_margin_mv=103.23, f_cross=3.5148e+06, deg_cross=-77.142, pm_deg=102.86, f_cross_mhz=3.5148, gain_1mhz=7.2304, loop_1mhz_db=7.2304
csa_loop sf_70c_1v08: fold_mv=269.1, cascode_margin_mv=103.23, f_cross=5.9893e+06, deg_cross=-88.045, pm_deg=91.955, f_cross_mhz=5.9893, gain_1mhz=11.439, loop_1mhz_db=11.44

csa_loop sf_70c_1v08, as the deck printed: fold_mv=269.096, cascode_margin_mv=103.227, pm_deg=91.9554, f_cross_mhz=5.98927, loop_1mhz_db=11.4395

shaper_loop at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper amplifier loop phase margin in its CR-RC feedback | at least 55 | 64.296 | deg | ss_fastrc_0c | 64.296 | 64.296 | met on the schematic |
shaper_loop ss_fastrc_0c: f_cross=1.1081e+07, deg_cross=-115.7, pm_deg=64.296, f_cross_mhz=11.081

shaper_loop ss_fastrc_0c, as the deck printed: pm_deg=64.2957, f_cross_mhz=11.0805

shaper_loop at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper amplifier loop phase margin in its CR-RC feedback | at least 55 | 64.992 | deg | ff_slowrc_70c_1v08 | 64.992 | 64.992 | met on the schematic |
shaper_loop ff_slowrc_70c_1v08: f_cross=9.1547e+06, deg_cross=-115.01, pm_deg=64.992, f_cross_mhz=9.1547

shaper_loop ff_slowrc_70c_1v08, as the deck printed: pm_deg=64.9915, f_cross_mhz=9.15475

shaper_loop at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper amplifier loop phase margin in its CR-RC feedback | at least 55 | 64.075 | deg | ss_0c_1v32 | 64.075 | 64.075 | met on the schematic |
shaper_loop ss_0c_1v32: f_cross=1.0116e+07, deg_cross=-115.92, pm_deg=64.075, f_cross_mhz=10.116

shaper_loop ss_0c_1v32, as the deck printed: pm_deg=64.0753, f_cross_mhz=10.1155

shaper_loop at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper amplifier loop phase margin in its CR-RC feedback | at least 55 | 64.21 | deg | fs_0c_1v08 | 64.21 | 64.21 | met on the schematic |
shaper_loop fs_0c_1v08: f_cross=1.0572e+07, deg_cross=-115.79, pm_deg=64.21, f_cross_mhz=10.572

shaper_loop fs_0c_1v08, as the deck printed: pm_deg=64.21, f_cross_mhz=10.5723

shaper_loop at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper amplifier loop phase margin in its CR-RC feedback | at least 55 | 65.364 | deg | sf_70c_1v08 | 65.364 | 65.364 | met on the schematic |
shaper_loop sf_70c_1v08: f_cross=9.4161e+06, deg_cross=-114.64, pm_deg=65.364, f_cross_mhz=9.4161

shaper_loop sf_70c_1v08, as the deck printed: pm_deg=65.3637, f_cross_mhz=9.41611

peaking at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper peaking time with a 10 pF strip | at least 0.7, at most 1.3 | 0.8312 | us | ss_fastrc_0c | 0.8312 | 0.8312 | met on the schematic |
| Movement of vref_sh while the shaper forms a 16 fC pulse, after its first 300 ns | at most 0.1 | 0.0055084 | mV | ss_fastrc_0c | 0.0055084 | 0.0055084 | met on the schematic |
| Held amplitude for 8 fC against the line from 0 to 16 fC | at least -0.5, at most 0.5 | -0.010515 | LSB | ss_fastrc_0c | -0.010515 | -0.010515 | met on the schematic |
peaking ss_fastrc_0c: strip_current_na=0.20066, csa_shift_mv=5.6638, base=0.34414, peak=0.57333, tpk=2.8312e-06, tpeak_us=0.8312, peak_8fc_mv=229.2, csa_base=0.39826, csa_top=0.4281, t_hi=6.8502e-06, t_lo=1.8052e-05, tau_f_us=11.421, held=0.34433..0.79358, run_a=0.54129, run_b=0.43268, held_vs_peak_pct=-1.9239, lsb_mv=2.7152, held_16fc_mv=449.25, held_8fc_dev_lsb=-0.010515, ref_before=0.34526, ref_worst=5.5084e-06, ref_edge=0.0002525, vref_sh_swing_mv=0.0055084, vref_sh_edge_mv=0.2525, tail_top=0.84645, shaper_tail_margin_mv=71.556

peaking ss_fastrc_0c, as the deck printed: strip_current_na=0.200657, csa_shift_mv=5.66379, tpeak_us=0.831199, peak_8fc_mv=229.197, tau_f_us=11.4212, held_vs_peak_pct=-1.92386, lsb_mv=2.71518, held_16fc_mv=449.251, held_8fc_dev_lsb=-0.010515, vref_sh_swing_mv=0.00550844, vref_sh_edge_mv=0.252498, shaper_tail_margin_mv=71.5565

peaking at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper peaking time with a 10 pF strip | at least 0.7, at most 1.3 | 1.1992 | us | ff_slowrc_70c_1v08 | 1.1992 | 1.1992 | met on the schematic |
| Movement of vref_sh while the shaper forms a 16 fC pulse, after its first 300 ns | at most 0.1 | 0.0016084 | mV | ff_slowrc_70c_1v08 | 0.0016084 | 0.0016084 | met on the schematic |
| Held amplitude for 8 fC against the line from 0 to 16 fC | at least -0.5, at most 0.5 | -0.16382 | LSB | ff_slowrc_70c_1v08 | -0.16382 | -0.16382 | met on the schematic |
peaking ff_slowrc_70c_1v08: strip_current_na=0.20082, csa_shift_mv=4.7979, base=0.35201, peak=0.54515, tpk=3.1992e-06, tpeak_us=1.1992, peak_8fc_mv=193.13, csa_base=0.50913, csa_top=0.53369, t_hi=6.9506e-06, t_lo=1.8131e-05, tau_f_us=11.399, held=0.35206..0.73206, run_a=0.5196, run_b=0.43038, held_vs_peak_pct=-1.7886, lsb_mv=2.2304, held_16fc_mv=380, held_8fc_dev_lsb=-0.16382, ref_before=0.35603, ref_worst=1.6084e-06, ref_edge=0.00021412, vref_sh_swing_mv=0.0016084, vref_sh_edge_mv=0.21412, tail_top=0.71948, shaper_tail_margin_mv=167.94

peaking ff_slowrc_70c_1v08, as the deck printed: strip_current_na=0.20082, csa_shift_mv=4.79786, tpeak_us=1.1992, peak_8fc_mv=193.134, tau_f_us=11.3992, held_vs_peak_pct=-1.7886, lsb_mv=2.23045, held_16fc_mv=380.003, held_8fc_dev_lsb=-0.163823, vref_sh_swing_mv=0.00160838, vref_sh_edge_mv=0.214117, shaper_tail_margin_mv=167.939

peaking at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper peaking time with a 10 pF strip | at least 0.7, at most 1.3 | 1.168 | us | ss_0c_1v32 | 1.168 | 1.168 | met on the schematic |
| Movement of vref_sh while the shaper forms a 16 fC pulse, after its first 300 ns | at most 0.1 | 0.0018429 | mV | ss_0c_1v32 | 0.0018429 | 0.0018429 | met on the schematic |
| Held amplitude for 8 fC against the line from 0 to 16 fC | at least -0.5, at most 0.5 | -0.021037 | LSB | ss_0c_1v32 | -0.021037 | -0.021037 | met on the schematic |
peaking ss_0c_1v32: strip_current_na=0.20091, csa_shift_mv=6.3015, base=0.35419, peak=0.55061, tpk=3.168e-06, tpeak_us=1.168, peak_8fc_mv=196.42, csa_base=0.39915, csa_top=0.42418, t_hi=8.1907e-06, t_lo=2.3106e-05, tau_f_us=15.207, held=0.35428..0.7418, run_a=0.52639, run_b=0.43731, held_vs_peak_pct=-1.3332, lsb_mv=2.2271, held_16fc_mv=387.51, held_8fc_dev_lsb=-0.021037, ref_before=0.35535, ref_worst=1.8429e-06, ref_edge=0.00022439, vref_sh_swing_mv=0.0018429, vref_sh_edge_mv=0.22439, tail_top=0.84781, shaper_tail_margin_mv=314.83

peaking ss_0c_1v32, as the deck printed: strip_current_na=0.200914, csa_shift_mv=6.30153, tpeak_us=1.16796, peak_8fc_mv=196.416, tau_f_us=15.2067, held_vs_peak_pct=-1.33319, lsb_mv=2.22707, held_16fc_mv=387.514, held_8fc_dev_lsb=-0.0210366, vref_sh_swing_mv=0.00184288, vref_sh_edge_mv=0.224393, shaper_tail_margin_mv=314.827

peaking at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper peaking time with a 10 pF strip | at least 0.7, at most 1.3 | 0.99229 | us | fs_0c_1v08 | 0.99229 | 0.99229 | met on the schematic |
| Movement of vref_sh while the shaper forms a 16 fC pulse, after its first 300 ns | at most 0.1 | 0.0019358 | mV | fs_0c_1v08 | 0.0019358 | 0.0019358 | met on the schematic |
| Held amplitude for 8 fC against the line from 0 to 16 fC | at least -0.5, at most 0.5 | -0.11079 | LSB | fs_0c_1v08 | -0.11079 | -0.11079 | met on the schematic |
peaking fs_0c_1v08: strip_current_na=0.20069, csa_shift_mv=6.0299, base=0.34892, peak=0.56062, tpk=2.9923e-06, tpeak_us=0.99229, peak_8fc_mv=211.7, csa_base=0.39795, csa_top=0.42516, t_hi=7.5787e-06, t_lo=2.0647e-05, tau_f_us=13.323, held=0.34897..0.77208, run_a=0.53549, run_b=0.43752, held_vs_peak_pct=-0.17081, lsb_mv=2.4492, held_16fc_mv=423.11, held_8fc_dev_lsb=-0.11079, ref_before=0.35029, ref_worst=1.9358e-06, ref_edge=0.00023245, vref_sh_swing_mv=0.0019358, vref_sh_edge_mv=0.23245, tail_top=0.82181, shaper_tail_margin_mv=99.425

peaking fs_0c_1v08, as the deck printed: strip_current_na=0.200689, csa_shift_mv=6.02988, tpeak_us=0.992287, peak_8fc_mv=211.698, tau_f_us=13.3233, held_vs_peak_pct=-0.170809, lsb_mv=2.44918, held_16fc_mv=423.111, held_8fc_dev_lsb=-0.110792, vref_sh_swing_mv=0.00193581, vref_sh_edge_mv=0.232451, shaper_tail_margin_mv=99.4246

peaking at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper peaking time with a 10 pF strip | at least 0.7, at most 1.3 | 1.0016 | us | sf_70c_1v08 | 1.0016 | 1.0016 | met on the schematic |
| Movement of vref_sh while the shaper forms a 16 fC pulse, after its first 300 ns | at most 0.1 | 0.0019062 | mV | sf_70c_1v08 | 0.0019062 | 0.0019062 | met on the schematic |
| Held amplitude for 8 fC against the line from 0 to 16 fC | at least -0.5, at most 0.5 | -0.40513 | LSB | sf_70c_1v08 | -0.40513 | -0.40513 | met on the schematic |
peaking sf_70c_1v08: strip_current_na=0.20078, csa_shift_mv=5.364, base=0.34895, peak=0.55586, tpk=3.0016e-06, tpeak_us=1.0016, peak_8fc_mv=206.91, csa_base=0.50171, csa_top=0.52859, t_hi=6.9094e-06, t_lo=1.8486e-05, tau_f_us=11.803, held=0.34914..0.76428, run_a=0.53125, run_b=0.43333, held_vs_peak_pct=-0.066165, lsb_mv=2.4479, held_16fc_mv=415.14, held_8fc_dev_lsb=-0.40513, ref_before=0.35093, ref_worst=1.9062e-06, ref_edge=0.00024439, vref_sh_swing_mv=0.0019062, vref_sh_edge_mv=0.24439, tail_top=0.74599, shaper_tail_margin_mv=137.94

peaking sf_70c_1v08, as the deck printed: strip_current_na=0.200782, csa_shift_mv=5.364, tpeak_us=1.0016, peak_8fc_mv=206.906, tau_f_us=11.8032, held_vs_peak_pct=-0.0661653, lsb_mv=2.44787, held_16fc_mv=415.137, held_8fc_dev_lsb=-0.405128, vref_sh_swing_mv=0.00190616, vref_sh_edge_mv=0.24439, shaper_tail_margin_mv=137.938

enc at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage | at most 900 | 480.87 | e | ss_fastrc_0c | 480.87 | 480.87 | met on the schematic |
| Equivalent noise charge, stretch goal | at most 700 | 480.87 | e | ss_fastrc_0c | 480.87 | 480.87 | met on the schematic (stretch) |
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage, the quieter front end | at most 550 | 480.87 | e | ss_fastrc_0c | 480.87 | 480.87 | met on the schematic |
enc ss_fastrc_0c: strip_current_na=0.20066, noise_uv=2201.7, base=0.34414, csa_base=0.39826, peak=0.45845, baseline_shift_mv=0.0011, gain_uv_per_e=4.5787, enc_e=480.87

enc ss_fastrc_0c, as the deck printed: strip_current_na=0.200657, noise_uv=2201.74, baseline_shift_mv=0.0011, gain_uv_per_e=4.57867, enc_e=480.869

enc at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage | at most 900 | 593.42 | e | ff_slowrc_70c_1v08 | 593.42 | 593.42 | met on the schematic |
| Equivalent noise charge, stretch goal | at most 700 | 593.42 | e | ff_slowrc_70c_1v08 | 593.42 | 593.42 | met on the schematic (stretch) |
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage, the quieter front end | at most 550 | 593.42 | e | ff_slowrc_70c_1v08 | 593.42 | 593.42 | missed on the schematic |
enc ff_slowrc_70c_1v08: strip_current_na=0.20082, noise_uv=2290.1, base=0.35201, csa_base=0.50913, peak=0.44836, baseline_shift_mv=0.0008, gain_uv_per_e=3.8591, enc_e=593.42

enc ff_slowrc_70c_1v08, as the deck printed: strip_current_na=0.20082, noise_uv=2290.08, baseline_shift_mv=0.0008, gain_uv_per_e=3.85914, enc_e=593.418

enc at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage | at most 900 | 493.7 | e | ss_0c_1v32 | 493.7 | 493.7 | met on the schematic |
| Equivalent noise charge, stretch goal | at most 700 | 493.7 | e | ss_0c_1v32 | 493.7 | 493.7 | met on the schematic (stretch) |
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage, the quieter front end | at most 550 | 493.7 | e | ss_0c_1v32 | 493.7 | 493.7 | met on the schematic |
enc ss_0c_1v32: strip_current_na=0.20091, noise_uv=1939, base=0.35419, csa_base=0.39915, peak=0.45225, baseline_shift_mv=0.0026, gain_uv_per_e=3.9275, enc_e=493.7

enc ss_0c_1v32, as the deck printed: strip_current_na=0.200914, noise_uv=1939.02, baseline_shift_mv=0.0026, gain_uv_per_e=3.92752, enc_e=493.701

enc at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage | at most 900 | 489.85 | e | fs_0c_1v08 | 489.85 | 489.85 | met on the schematic |
| Equivalent noise charge, stretch goal | at most 700 | 489.85 | e | fs_0c_1v08 | 489.85 | 489.85 | met on the schematic (stretch) |
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage, the quieter front end | at most 550 | 489.85 | e | fs_0c_1v08 | 489.85 | 489.85 | met on the schematic |
enc fs_0c_1v08: strip_current_na=0.20069, noise_uv=2072.9, base=0.34892, csa_base=0.39795, peak=0.45457, baseline_shift_mv=0.0012, gain_uv_per_e=4.2318, enc_e=489.85

enc fs_0c_1v08, as the deck printed: strip_current_na=0.200689, noise_uv=2072.92, baseline_shift_mv=0.0012, gain_uv_per_e=4.23177, enc_e=489.847

enc at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage | at most 900 | 554.2 | e | sf_70c_1v08 | 554.2 | 554.2 | met on the schematic |
| Equivalent noise charge, stretch goal | at most 700 | 554.2 | e | sf_70c_1v08 | 554.2 | 554.2 | met on the schematic (stretch) |
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage, the quieter front end | at most 550 | 554.2 | e | sf_70c_1v08 | 554.2 | 554.2 | missed on the schematic |
enc sf_70c_1v08: strip_current_na=0.20078, noise_uv=2286.7, base=0.34895, csa_base=0.50171, peak=0.45197, baseline_shift_mv=0.0011, gain_uv_per_e=4.1262, enc_e=554.2

enc sf_70c_1v08, as the deck printed: strip_current_na=0.200782, noise_uv=2286.71, baseline_shift_mv=0.0011, gain_uv_per_e=4.12618, enc_e=554.196

tail at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 0.75654 | LSB | ss_fastrc_0c sample 10 | -0.5301 | 0.75654 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | 0.43284 | LSB | ss_fastrc_0c sample 2 | -0.10797 | 0.43284 | met on the schematic |
tail ss_fastrc_0c mismatch: run_a=0.33258..0.33575(sigma 0.000935), run_b=0.2889..0.29268(sigma 0.00103), lsb_mv=2.6665..2.7305(sigma 0.0167), base=0.34204..0.34532(sigma 0.000874), at_10us=0.34215..0.34639(sigma 0.00123), at_20us=0.34261..0.34573(sigma 0.000934), tail_10us_lsb=-0.5301..0.75654(sigma 0.373), tail_20us_lsb=-0.10797..0.43284(sigma 0.145)

tail at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | -0.64576 | LSB | ff_slowrc_70c_1v08 sample 13 | -0.64576 | 0.60925 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -0.36344 | LSB | ff_slowrc_70c_1v08 sample 13 | -0.36344 | 0.17365 | met on the schematic |
tail ff_slowrc_70c_1v08 mismatch: run_a=0.34253..0.3456(sigma 0.000802), run_b=0.30652..0.30958(sigma 0.000838), lsb_mv=2.2191..2.263(sigma 0.0114), base=0.35043..0.35318(sigma 0.00077), at_10us=0.35052..0.354(sigma 0.00102), at_20us=0.35008..0.35332(sigma 0.000814), tail_10us_lsb=-0.64576..0.60925(sigma 0.352), tail_20us_lsb=-0.36344..0.17365(sigma 0.147)

tail at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 0.98365 | LSB | ss_0c_1v32 sample 10 | -0.70774 | 0.98365 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -0.54479 | LSB | ss_0c_1v32 sample 13 | -0.54479 | 0.41598 | missed on the schematic |
tail ss_0c_1v32 mismatch: run_a=0.34491..0.34845(sigma 0.001), run_b=0.30884..0.31257(sigma 0.00106), lsb_mv=2.2161..2.2689(sigma 0.0138), base=0.3521..0.35535(sigma 0.000882), at_10us=0.35203..0.35662(sigma 0.00132), at_20us=0.3519..0.35553(sigma 0.00101), tail_10us_lsb=-0.70774..0.98365(sigma 0.5), tail_20us_lsb=-0.54479..0.41598(sigma 0.264)

tail at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | -0.68169 | LSB | fs_0c_1v08 sample 13 | -0.68169 | 0.61155 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | 0.34446 | LSB | fs_0c_1v08 sample 10 | -0.31654 | 0.34446 | met on the schematic |
tail fs_0c_1v08 mismatch: run_a=0.33838..0.34156(sigma 0.000834), run_b=0.29869..0.30241(sigma 0.000887), lsb_mv=2.4246..2.4804(sigma 0.0151), base=0.3472..0.34996(sigma 0.000731), at_10us=0.34714..0.35107(sigma 0.00111), at_20us=0.34745..0.35049(sigma 0.000844), tail_10us_lsb=-0.68169..0.61155(sigma 0.364), tail_20us_lsb=-0.31654..0.34446(sigma 0.176)

tail at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 0.63198 | LSB | sf_70c_1v08 sample 10 | -0.45853 | 0.63198 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | 0.38216 | LSB | sf_70c_1v08 sample 2 | -0.0927 | 0.38216 | met on the schematic |
tail sf_70c_1v08 mismatch: run_a=0.33881..0.34194(sigma 0.000957), run_b=0.29914..0.30274(sigma 0.00102), lsb_mv=2.4326..2.4791(sigma 0.0124), base=0.34695..0.35017(sigma 0.000931), at_10us=0.34705..0.3508(sigma 0.00111), at_20us=0.34726..0.35045(sigma 0.000958), tail_10us_lsb=-0.45853..0.63198(sigma 0.308), tail_20us_lsb=-0.0927..0.38216(sigma 0.124)

transfer at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code span for 16 fC above the 0 fC code, typical corner | at least 150, at most 210 | 165 | codes | ss_fastrc_0c | 165 | 165 | met on the schematic |
| Smallest code step between successive charges of 0, 2, 4, 8 and 16 fC | at least 1 | 20 | codes | ss_fastrc_0c | 20 | 20 | met on the schematic |
| Code for 0 fC | at least 4, at most 40 | 20 | codes | ss_fastrc_0c | 20 | 20 | met on the schematic |
| Code span for 16 fC above the 0 fC code | at least 150, at most 210 | 165 | codes | ss_fastrc_0c | 165 | 165 | met on the schematic |
| Overflow flag after converting 16 fC | at most 0 | 0 |  | ss_fastrc_0c | 0 | 0 | met on the schematic |
transfer ss_fastrc_0c: base_csa=0.39826..0.41754, base_ref=0.3941..0.39414, csa_baseline_0fc_mv=4.1223, level=2.1097e-09..1.08, code_0fc=20, csa_baseline_2fc_mv=4.1222, code_2fc=41, csa_baseline_4fc_mv=7.9243, code_4fc=61, csa_baseline_8fc_mv=13.188, code_8fc=103, csa_baseline_16fc_mv=23.445, code_16fc=185, pedestal_codes=20, span_16fc_codes=165, min_step_codes=20, overflow_16fc=0

transfer ss_fastrc_0c, as the deck printed: csa_baseline_0fc_mv=4.1223, code_0fc=20, csa_baseline_2fc_mv=4.1222, code_2fc=41, csa_baseline_4fc_mv=7.9243, code_4fc=61, csa_baseline_8fc_mv=13.1882, code_8fc=103, csa_baseline_16fc_mv=23.4453, code_16fc=185, pedestal_codes=20, span_16fc_codes=165, min_step_codes=20, overflow_16fc=0

transfer at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code span for 16 fC above the 0 fC code, typical corner | at least 150, at most 210 | 170 | codes | ff_slowrc_70c_1v08 | 170 | 170 | met on the schematic |
| Smallest code step between successive charges of 0, 2, 4, 8 and 16 fC | at least 1 | 21 | codes | ff_slowrc_70c_1v08 | 21 | 21 | met on the schematic |
| Code for 0 fC | at least 4, at most 40 | 27 | codes | ff_slowrc_70c_1v08 | 27 | 27 | met on the schematic |
| Code span for 16 fC above the 0 fC code | at least 150, at most 210 | 170 | codes | ff_slowrc_70c_1v08 | 170 | 170 | met on the schematic |
| Overflow flag after converting 16 fC | at most 0 | 0 |  | ff_slowrc_70c_1v08 | 0 | 0 | met on the schematic |
transfer ff_slowrc_70c_1v08: base_csa=0.50913..0.52497, base_ref=0.50094..0.50099, csa_baseline_0fc_mv=8.1439, level=2.7221e-06..1.08, code_0fc=27, csa_baseline_2fc_mv=8.1434, code_2fc=48, csa_baseline_4fc_mv=11.357, code_4fc=69, csa_baseline_8fc_mv=15.779, code_8fc=112, csa_baseline_16fc_mv=24.029, code_16fc=197, pedestal_codes=27, span_16fc_codes=170, min_step_codes=21, overflow_16fc=0

transfer ff_slowrc_70c_1v08, as the deck printed: csa_baseline_0fc_mv=8.1439, code_0fc=27, csa_baseline_2fc_mv=8.1434, code_2fc=48, csa_baseline_4fc_mv=11.3572, code_4fc=69, csa_baseline_8fc_mv=15.779, code_8fc=112, csa_baseline_16fc_mv=24.0287, code_16fc=197, pedestal_codes=27, span_16fc_codes=170, min_step_codes=21, overflow_16fc=0

