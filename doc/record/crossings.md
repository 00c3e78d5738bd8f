# Crossings: written by make crossings on commit 5332fca

startup at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias start-up time after a fast and a slow supply ramp | at most 20 | 4.9602 | us | ss_fastrc_0c tramp=1e-06 | 0 | 4.9602 | met on the schematic |
startup ss_fastrc_0c tramp=1e-06: ib_csa_ua=5.0102, ib_fb_na=100.27, ib_shp_ua=2.0078, ib_cmp_ua=2.0078, vref_csa_v=0.3914, idd_ua=10.646, start_us=4.9602, start_inject_na=8.8261e-07, start_pullup_na=19.296
startup ss_fastrc_0c tramp=0.0001: ib_csa_ua=5.0102, ib_fb_na=100.27, ib_shp_ua=2.0078, ib_cmp_ua=2.0078, vref_csa_v=0.3914, idd_ua=10.646, start_us=0, start_inject_na=8.8261e-07, start_pullup_na=19.296

startup at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias start-up time after a fast and a slow supply ramp | at most 20 | 6.61 | us | ff_slowrc_70c_1v08 tramp=1e-06 | 0 | 6.61 | met on the schematic |
startup ff_slowrc_70c_1v08 tramp=1e-06: ib_csa_ua=5.2049, ib_fb_na=103.92, ib_shp_ua=2.0853, ib_cmp_ua=2.0853, vref_csa_v=0.50055, idd_ua=11.059, start_us=6.61, start_inject_na=0.26716, start_pullup_na=23.674
startup ff_slowrc_70c_1v08 tramp=0.0001: ib_csa_ua=5.2049, ib_fb_na=103.92, ib_shp_ua=2.0853, ib_cmp_ua=2.0853, vref_csa_v=0.50055, idd_ua=11.059, start_us=0, start_inject_na=0.26716, start_pullup_na=23.674

startup at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias start-up time after a fast and a slow supply ramp | at most 20 | 3.6287 | us | ss_0c_1v32 tramp=1e-06 | 0 | 3.6287 | met on the schematic |
startup ss_0c_1v32 tramp=1e-06: ib_csa_ua=4.1126, ib_fb_na=82.081, ib_shp_ua=1.647, ib_cmp_ua=1.647, vref_csa_v=0.39236, idd_ua=8.7529, start_us=3.6287, start_inject_na=8.0939e-06, start_pullup_na=35.068
startup ss_0c_1v32 tramp=0.0001: ib_csa_ua=4.1126, ib_fb_na=82.081, ib_shp_ua=1.647, ib_cmp_ua=1.647, vref_csa_v=0.39236, idd_ua=8.7529, start_us=0, start_inject_na=8.0939e-06, start_pullup_na=35.068

startup at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias start-up time after a fast and a slow supply ramp | at most 20 | 4.9201 | us | fs_0c_1v08 tramp=1e-06 | 0 | 4.9201 | met on the schematic |
startup fs_0c_1v08 tramp=1e-06: ib_csa_ua=4.5156, ib_fb_na=90.362, ib_shp_ua=1.8091, ib_cmp_ua=1.8091, vref_csa_v=0.39118, idd_ua=9.5966, start_us=4.9201, start_inject_na=0.00016683, start_pullup_na=21.482
startup fs_0c_1v08 tramp=0.0001: ib_csa_ua=4.5156, ib_fb_na=90.362, ib_shp_ua=1.8091, ib_cmp_ua=1.8091, vref_csa_v=0.39118, idd_ua=9.5966, start_us=0, start_inject_na=0.00016683, start_pullup_na=21.482

startup at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias start-up time after a fast and a slow supply ramp | at most 20 | 6.0038 | us | sf_70c_1v08 tramp=1e-06 | 0 | 6.0038 | met on the schematic |
startup sf_70c_1v08 tramp=1e-06: ib_csa_ua=5.6591, ib_fb_na=113.04, ib_shp_ua=2.2679, ib_cmp_ua=2.2679, vref_csa_v=0.49564, idd_ua=12.023, start_us=6.0038, start_inject_na=0.0048996, start_pullup_na=21.506
startup sf_70c_1v08 tramp=0.0001: ib_csa_ua=5.6591, ib_fb_na=113.04, ib_shp_ua=2.2679, ib_cmp_ua=2.2679, vref_csa_v=0.49564, idd_ua=12.023, start_us=0, start_inject_na=0.0048996, start_pullup_na=21.506

pedestal at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.71612 | LSB | ss_fastrc_0c, sigma of 20 samples | 0.71612 | 0.71612 | met on the schematic |
pedestal ss_fastrc_0c mismatch: baseline_v=0.3413..0.3454(sigma 0.00091), holder_offset_mv=-3.6946..0.066902(sigma 0.834), vref_sh_mv=43.884..44.843(sigma 0.251), vh_v=0.36445..0.48944(sigma 0.0293), sink_current_na=395.6..403.37(sigma 2.88), c_hold_pf=3.66..3.6619(sigma 0.000573), trip=0.29665..0.30425(sigma 0.00164), trip_v=0.29665..0.30425(sigma 0.00164), lsb_mv=2.7014..2.7543(sigma 0.0196), pedestal_lsb=13.937..17.18(sigma 0.716)

pedestal at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 1.0599 | LSB | ff_slowrc_70c_1v08, sigma of 20 samples | 1.0599 | 1.0599 | met on the schematic |
pedestal ff_slowrc_70c_1v08 mismatch: baseline_v=0.34564..0.35343(sigma 0.00158), holder_offset_mv=-10.389..-2.5644(sigma 1.54), vref_sh_mv=54.544..55.585(sigma 0.269), vh_v=0.37837..0.50136(sigma 0.0314), sink_current_na=397.09..403.63(sigma 2.41), c_hold_pf=4.4647..4.4669(sigma 0.000634), trip=0.29745..0.30525(sigma 0.00167), trip_v=0.29745..0.30525(sigma 0.00167), lsb_mv=2.2228..2.2593(sigma 0.0135), pedestal_lsb=19.711..24.256(sigma 1.06)

pedestal at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.88913 | LSB | ss_0c_1v32, sigma of 20 samples | 0.88913 | 0.88913 | met on the schematic |
pedestal ss_0c_1v32 mismatch: baseline_v=0.35123..0.35539(sigma 0.000942), holder_offset_mv=-3.6999..0.041056(sigma 0.84), vref_sh_mv=53.776..54.975(sigma 0.313), vh_v=0.3653..0.50699(sigma 0.0336), sink_current_na=395.28..403.08(sigma 2.9), c_hold_pf=4.4619..4.4641(sigma 0.000615), trip=0.29675..0.30435(sigma 0.00164), trip_v=0.29675..0.30435(sigma 0.00164), lsb_mv=2.2141..2.2578(sigma 0.0162), pedestal_lsb=21.358..25.366(sigma 0.889)

pedestal at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.8047 | LSB | fs_0c_1v08, sigma of 20 samples | 0.8047 | 0.8047 | met on the schematic |
pedestal fs_0c_1v08 mismatch: baseline_v=0.34606..0.35058(sigma 0.000956), holder_offset_mv=-3.847..0.35081(sigma 0.903), vref_sh_mv=48.763..49.865(sigma 0.288), vh_v=0.32573..0.46163(sigma 0.0316), sink_current_na=395.37..403.39(sigma 2.97), c_hold_pf=4.0612..4.0632(sigma 0.000575), trip=0.29725..0.30495(sigma 0.00166), trip_v=0.29725..0.30495(sigma 0.00166), lsb_mv=2.4331..2.4824(sigma 0.0183), pedestal_lsb=17.304..21.052(sigma 0.805)

pedestal at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.84332 | LSB | sf_70c_1v08, sigma of 20 samples | 0.84332 | 0.84332 | met on the schematic |
pedestal sf_70c_1v08 mismatch: baseline_v=0.34562..0.35004(sigma 0.0011), holder_offset_mv=-5.3174..-0.92435(sigma 1.04), vref_sh_mv=49.53..50.451(sigma 0.238), vh_v=0.38147..0.50265(sigma 0.0298), sink_current_na=396.65..403.09(sigma 2.35), c_hold_pf=4.0637..4.0658(sigma 0.000596), trip=0.29655..0.30425(sigma 0.00167), trip_v=0.29655..0.30425(sigma 0.00167), lsb_mv=2.4394..2.4789(sigma 0.0144), pedestal_lsb=17.27..21.043(sigma 0.843)

droop at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold capacitor droop over the 6.4 us conversion | at most 0.5 | 0.00090977 | LSB | ss_fastrc_0c | 0.00090977 | 0.00090977 | met on the schematic |
droop ss_fastrc_0c: ron_max=3373.3, hold_a=0.75558, hold_b=0.53574, i_sink=4.0079e-07, run_edge=1.1008e-06, hold_pre=0.80043, v0_035=0.35024, hi_035=0.35024, lo_035=0.35024, end_035=0.35024, v0_050=0.50018, hi_050=0.50018, lo_050=0.50018, v0_065=0.64997, hi_065=0.64997, lo_065=0.64997, v0_085=0.85063, hi_085=0.85063, lo_085=0.85063, droop_lsb=0.00090977, droop_mv=0.0025, lsb_mv=2.7479, hold_current_low_pa=1.4243, c_hold_pf=3.6462, ron_max_kohm=3.3733, ron_tau_ns=12.3, steer_kick_mv=-0.97616, inject_035_mv=0.2387, inject_050_mv=0.1753, inject_065_mv=-0.0345 and 1 more

droop at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold capacitor droop over the 6.4 us conversion | at most 0.5 | 0.035165 | LSB | ff_slowrc_70c_1v08 | 0.035165 | 0.035165 | met on the schematic |
droop ff_slowrc_70c_1v08: ron_max=350.29, hold_a=0.76405, hold_b=0.58387, i_sink=4.0126e-07, run_edge=1.1007e-06, hold_pre=0.80085, v0_035=0.34987, hi_035=0.34993, lo_035=0.34987, end_035=0.34993, v0_050=0.5003, hi_050=0.50033, lo_050=0.5003, v0_065=0.65045, hi_065=0.65045, lo_065=0.65045, v0_085=0.85101, hi_085=0.85101, lo_085=0.85093, droop_lsb=0.035165, droop_mv=0.0792, lsb_mv=2.2522, hold_current_low_pa=42.939, c_hold_pf=4.454, ron_max_kohm=0.35029, ron_tau_ns=1.5602, steer_kick_mv=-0.82513, inject_035_mv=-0.1274, inject_050_mv=0.2974, inject_065_mv=0.4471 and 1 more

droop at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold capacitor droop over the 6.4 us conversion | at most 0.5 | 0.0014238 | LSB | ss_0c_1v32 | 0.0014238 | 0.0014238 | met on the schematic |
droop ss_0c_1v32: ron_max=542.57, hold_a=0.76393, hold_b=0.58413, i_sink=4.0022e-07, run_edge=1.1007e-06, hold_pre=0.80025, v0_035=0.34967, hi_035=0.34967, lo_035=0.34967, end_035=0.34967, v0_050=0.50013, hi_050=0.50013, lo_050=0.50013, v0_065=0.65037, hi_065=0.65037, lo_065=0.65037, v0_085=0.85037, hi_085=0.85037, lo_085=0.85037, droop_lsb=0.0014238, droop_mv=0.0032, lsb_mv=2.2474, hold_current_low_pa=2.226, c_hold_pf=4.4519, ron_max_kohm=0.54258, ron_tau_ns=2.4155, steer_kick_mv=-0.42378, inject_035_mv=-0.3295, inject_050_mv=0.1295, inject_065_mv=0.3669 and 1 more

droop at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold capacitor droop over the 6.4 us conversion | at most 0.5 | 0.0045308 | LSB | fs_0c_1v08 | 0.0045308 | 0.0045308 | met on the schematic |
droop fs_0c_1v08: ron_max=1043.4, hold_a=0.75983, hold_b=0.56207, i_sink=4.004e-07, run_edge=1.1007e-06, hold_pre=0.80044, v0_035=0.34994, hi_035=0.34994, lo_035=0.34994, end_035=0.34994, v0_050=0.50019, hi_050=0.50019, lo_050=0.50019, v0_065=0.65003, hi_065=0.65003, lo_065=0.65003, v0_085=0.85063, hi_085=0.85063, lo_085=0.85062, droop_lsb=0.0045308, droop_mv=0.0112, lsb_mv=2.472, hold_current_low_pa=2.088, c_hold_pf=4.0494, ron_max_kohm=1.0434, ron_tau_ns=4.2252, steer_kick_mv=-1.1304, inject_035_mv=-0.0587, inject_050_mv=0.1945, inject_065_mv=0.0348 and 1 more

droop at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold capacitor droop over the 6.4 us conversion | at most 0.5 | 0.020165 | LSB | sf_70c_1v08 | 0.020165 | 0.020165 | met on the schematic |
droop sf_70c_1v08: ron_max=602.62, hold_a=0.76054, hold_b=0.56257, i_sink=4.0095e-07, run_edge=1.1007e-06, hold_pre=0.80086, v0_035=0.35016, hi_035=0.35021, lo_035=0.35016, end_035=0.35021, v0_050=0.50038, hi_050=0.50042, lo_050=0.50038, v0_065=0.65036, hi_065=0.65038, lo_065=0.65036, v0_085=0.85107, hi_085=0.85107, lo_085=0.85105, droop_lsb=0.020165, droop_mv=0.0499, lsb_mv=2.4746, hold_current_low_pa=31.582, c_hold_pf=4.0506, ron_max_kohm=0.60262, ron_tau_ns=2.441, steer_kick_mv=-0.79475, inject_035_mv=0.1576, inject_050_mv=0.3826, inject_065_mv=0.3611 and 1 more

csa_loop at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CSA loop phase margin with 2 pF and 20 pF strips | at least 55 | 83.079 | deg | ss_fastrc_0c cdet=2p | 83.079 | 100.91 | met on the schematic |
| Vds of the CSA's NMOS cascode above its Vdsat | at least 0 | 81.677 | mV | ss_fastrc_0c | 81.677 | 81.677 | met on the schematic |
| CSA loop gain at 1 MHz with 2 pF and 20 pF strips | at least 6 | 8.2776 | dB | ss_fastrc_0c cdet=20p | 8.2776 | 21.503 | met on the schematic |
csa_loop ss_fastrc_0c cdet=2p: fold_mv=209.19, cascode_margin_mv=81.677, f_cross=1.6807e+07, deg_cross=-96.921, pm_deg=83.079, f_cross_mhz=16.807, gain_1mhz=21.503, loop_1mhz_db=21.503
csa_loop ss_fastrc_0c cdet=20p: fold_mv=209.19, cascode_margin_mv=81.677, f_cross=3.582e+06, deg_cross=-79.095, pm_deg=100.91, f_cross_mhz=3.582, gain_1mhz=8.2776, loop_1mhz_db=8.2776
csa_loop ss_fastrc_0c: fold_mv=209.19, cascode_margin_mv=81.677, f_cross=6.4931e+06, deg_cross=-88.273, pm_deg=91.728, f_cross_mhz=6.4931, gain_1mhz=13.238, loop_1mhz_db=13.238

csa_loop at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CSA loop phase margin with 2 pF and 20 pF strips | at least 55 | 82.704 | deg | ff_slowrc_70c_1v08 cdet=2p | 82.704 | 98.091 | met on the schematic |
| Vds of the CSA's NMOS cascode above its Vdsat | at least 0 | 90.332 | mV | ff_slowrc_70c_1v08 | 90.332 | 90.332 | met on the schematic |
| CSA loop gain at 1 MHz with 2 pF and 20 pF strips | at least 6 | 8.6362 | dB | ff_slowrc_70c_1v08 cdet=20p | 8.6362 | 22.053 | met on the schematic |
csa_loop ff_slowrc_70c_1v08 cdet=2p: fold_mv=283.01, cascode_margin_mv=90.332, f_cross=1.566e+07, deg_cross=-97.296, pm_deg=82.704, f_cross_mhz=15.66, gain_1mhz=22.053, loop_1mhz_db=22.053
csa_loop ff_slowrc_70c_1v08 cdet=20p: fold_mv=283.01, cascode_margin_mv=90.332, f_cross=3.327e+06, deg_cross=-81.909, pm_deg=98.091, f_cross_mhz=3.327, gain_1mhz=8.6362, loop_1mhz_db=8.6362
csa_loop ff_slowrc_70c_1v08: fold_mv=283.01, cascode_margin_mv=90.332, f_cross=5.9823e+06, deg_cross=-89.966, pm_deg=90.034, f_cross_mhz=5.9823, gain_1mhz=13.639, loop_1mhz_db=13.639

csa_loop at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CSA loop phase margin with 2 pF and 20 pF strips | at least 55 | 81.892 | deg | ss_0c_1v32 cdet=2p | 81.892 | 97.268 | met on the schematic |
| Vds of the CSA's NMOS cascode above its Vdsat | at least 0 | 66.297 | mV | ss_0c_1v32 | 66.297 | 66.297 | met on the schematic |
| CSA loop gain at 1 MHz with 2 pF and 20 pF strips | at least 6 | 9.2978 | dB | ss_0c_1v32 cdet=20p | 9.2978 | 22.779 | met on the schematic |
csa_loop ss_0c_1v32 cdet=2p: fold_mv=227.18, cascode_margin_mv=66.297, f_cross=1.697e+07, deg_cross=-98.108, pm_deg=81.892, f_cross_mhz=16.97, gain_1mhz=22.779, loop_1mhz_db=22.779
csa_loop ss_0c_1v32 cdet=20p: fold_mv=227.18, cascode_margin_mv=66.297, f_cross=3.6097e+06, deg_cross=-82.732, pm_deg=97.268, f_cross_mhz=3.6097, gain_1mhz=9.2978, loop_1mhz_db=9.2978
csa_loop ss_0c_1v32: fold_mv=227.18, cascode_margin_mv=66.297, f_cross=6.4828e+06, deg_cross=-90.505, pm_deg=89.495, f_cross_mhz=6.4828, gain_1mhz=14.313, loop_1mhz_db=14.313

csa_loop at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CSA loop phase margin with 2 pF and 20 pF strips | at least 55 | 82.401 | deg | fs_0c_1v08 cdet=2p | 82.401 | 98.789 | met on the schematic |
| Vds of the CSA's NMOS cascode above its Vdsat | at least 0 | 65.298 | mV | fs_0c_1v08 | 65.298 | 65.298 | met on the schematic |
| CSA loop gain at 1 MHz with 2 pF and 20 pF strips | at least 6 | 8.8345 | dB | fs_0c_1v08 cdet=20p | 8.8345 | 22.212 | met on the schematic |
csa_loop fs_0c_1v08 cdet=2p: fold_mv=224.63, cascode_margin_mv=65.298, f_cross=1.6804e+07, deg_cross=-97.599, pm_deg=82.401, f_cross_mhz=16.804, gain_1mhz=22.212, loop_1mhz_db=22.212
csa_loop fs_0c_1v08 cdet=20p: fold_mv=224.63, cascode_margin_mv=65.298, f_cross=3.5731e+06, deg_cross=-81.211, pm_deg=98.789, f_cross_mhz=3.5731, gain_1mhz=8.8345, loop_1mhz_db=8.8345
csa_loop fs_0c_1v08: fold_mv=224.63, cascode_margin_mv=65.298, f_cross=6.4439e+06, deg_cross=-89.509, pm_deg=90.491, f_cross_mhz=6.4439, gain_1mhz=13.828, loop_1mhz_db=13.828

csa_loop at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CSA loop phase margin with 2 pF and 20 pF strips | at least 55 | 83.666 | deg | sf_70c_1v08 cdet=2p | 83.666 | 99.357 | met on the schematic |
| Vds of the CSA's NMOS cascode above its Vdsat | at least 0 | 79.835 | mV | sf_70c_1v08 | 79.835 | 79.835 | met on the schematic |
| CSA loop gain at 1 MHz with 2 pF and 20 pF strips | at least 6 | 8.6845 | dB | sf_70c_1v08 cdet=20p | 8.6845 | 21.782 | met on the schematic |
csa_loop sf_70c_1v08 cdet=2p: fold_mv=287.81, cascode_margin_mv=79.835, f_cross=1.6687e+07, deg_cross=-96.334, pm_deg=83.666, f_cross_mhz=16.687, gain_1mhz=21.782, loop_1mhz_db=21.782
csa_loop sf_70c_1v08 cdet=20p: fold_mv=287.81, cascode_margin_mv=79.835, f_cross=3.5823e+06, deg_cross=-80.643, pm_deg=99.357, f_cross_mhz=3.5823, gain_1mhz=8.6845, loop_1mhz_db=8.6845
csa_loop sf_70c_1v08: fold_mv=287.81, cascode_margin_mv=79.835, f_cross=6.4283e+06, deg_cross=-89.305, pm_deg=90.695, f_cross_mhz=6.4283, gain_1mhz=13.621, loop_1mhz_db=13.621

shaper_loop at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper amplifier loop phase margin in its CR-RC feedback | at least 55 | 63.231 | deg | ss_fastrc_0c | 63.231 | 63.231 | met on the schematic |
shaper_loop ss_fastrc_0c: f_cross=1.0668e+07, deg_cross=-116.77, pm_deg=63.231, f_cross_mhz=10.668

shaper_loop at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper amplifier loop phase margin in its CR-RC feedback | at least 55 | 63.795 | deg | ff_slowrc_70c_1v08 | 63.795 | 63.795 | met on the schematic |
shaper_loop ff_slowrc_70c_1v08: f_cross=8.9317e+06, deg_cross=-116.2, pm_deg=63.795, f_cross_mhz=8.9317

shaper_loop at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper amplifier loop phase margin in its CR-RC feedback | at least 55 | 63.52 | deg | ss_0c_1v32 | 63.52 | 63.52 | met on the schematic |
shaper_loop ss_0c_1v32: f_cross=9.8129e+06, deg_cross=-116.48, pm_deg=63.52, f_cross_mhz=9.813

shaper_loop at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper amplifier loop phase margin in its CR-RC feedback | at least 55 | 63.304 | deg | fs_0c_1v08 | 63.304 | 63.304 | met on the schematic |
shaper_loop fs_0c_1v08: f_cross=1.0232e+07, deg_cross=-116.7, pm_deg=63.304, f_cross_mhz=10.232

shaper_loop at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper amplifier loop phase margin in its CR-RC feedback | at least 55 | 64.306 | deg | sf_70c_1v08 | 64.306 | 64.306 | met on the schematic |
shaper_loop sf_70c_1v08: f_cross=9.1291e+06, deg_cross=-115.69, pm_deg=64.306, f_cross_mhz=9.1291

peaking at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper peaking time with a 10 pF strip | at least 0.7, at most 1.3 | 0.82492 | us | ss_fastrc_0c | 0.82492 | 0.82492 | met on the schematic |
| Movement of vref_sh while the shaper forms a 16 fC pulse, after its first 300 ns | at most 0.1 | 0.054123 | mV | ss_fastrc_0c | 0.054123 | 0.054123 | met on the schematic |
| Held amplitude for 8 fC against the line from 0 to 16 fC | at least -0.5, at most 0.5 | -0.016278 | LSB | ss_fastrc_0c | -0.016278 | -0.016278 | met on the schematic |
peaking ss_fastrc_0c: strip_current_na=0.20063, csa_shift_mv=5.3218, base=0.34423, peak=0.58978, tpk=2.8249e-06, tpeak_us=0.82492, peak_8fc_mv=245.56, csa_base=0.39501, csa_top=0.42729, t_hi=6.2526e-06, t_lo=1.67e-05, tau_f_us=10.652, held=0.34415..0.82519, run_a=0.5568, run_b=0.44769, held_vs_peak_pct=-2.0999, lsb_mv=2.7276, held_16fc_mv=481.03, held_8fc_dev_lsb=-0.016278, ref_before=0.34541, ref_worst=5.4123e-05, ref_edge=0.00048874, vref_sh_swing_mv=0.054123, vref_sh_edge_mv=0.48874, tail_top=0.85187, shaper_tail_margin_mv=66.426

peaking at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper peaking time with a 10 pF strip | at least 0.7, at most 1.3 | 1.1821 | us | ff_slowrc_70c_1v08 | 1.1821 | 1.1821 | met on the schematic |
| Movement of vref_sh while the shaper forms a 16 fC pulse, after its first 300 ns | at most 0.1 | 0.078744 | mV | ff_slowrc_70c_1v08 | 0.078744 | 0.078744 | met on the schematic |
| Held amplitude for 8 fC against the line from 0 to 16 fC | at least -0.5, at most 0.5 | -0.2203 | LSB | ff_slowrc_70c_1v08 | -0.2203 | -0.2203 | met on the schematic |
peaking ff_slowrc_70c_1v08: strip_current_na=0.20078, csa_shift_mv=4.4699, base=0.35151, peak=0.55866, tpk=3.1821e-06, tpeak_us=1.1821, peak_8fc_mv=207.15, csa_base=0.50339, csa_top=0.53042, t_hi=5.9622e-06, t_lo=1.6377e-05, tau_f_us=10.619, held=0.35136..0.76027, run_a=0.53305, run_b=0.44349, held_vs_peak_pct=-1.6139, lsb_mv=2.239, held_16fc_mv=408.91, held_8fc_dev_lsb=-0.2203, ref_before=0.35611, ref_worst=7.8744e-05, ref_edge=0.00045907, vref_sh_swing_mv=0.078744, vref_sh_edge_mv=0.45907, tail_top=0.72564, shaper_tail_margin_mv=161.72

peaking at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper peaking time with a 10 pF strip | at least 0.7, at most 1.3 | 1.1606 | us | ss_0c_1v32 | 1.1606 | 1.1606 | met on the schematic |
| Movement of vref_sh while the shaper forms a 16 fC pulse, after its first 300 ns | at most 0.1 | 0.067536 | mV | ss_0c_1v32 | 0.067536 | 0.067536 | met on the schematic |
| Held amplitude for 8 fC against the line from 0 to 16 fC | at least -0.5, at most 0.5 | -0.1318 | LSB | ss_0c_1v32 | -0.1318 | -0.1318 | met on the schematic |
peaking ss_0c_1v32: strip_current_na=0.20089, csa_shift_mv=5.8899, base=0.35423, peak=0.56335, tpk=3.1606e-06, tpeak_us=1.1606, peak_8fc_mv=209.12, csa_base=0.39708, csa_top=0.42425, t_hi=7.2851e-06, t_lo=2.1185e-05, tau_f_us=14.172, held=0.35411..0.76745, run_a=0.53872, run_b=0.4494, held_vs_peak_pct=-1.3698, lsb_mv=2.233, held_16fc_mv=413.34, held_8fc_dev_lsb=-0.1318, ref_before=0.35544, ref_worst=6.7536e-05, ref_edge=0.0004465, vref_sh_swing_mv=0.067536, vref_sh_edge_mv=0.4465, tail_top=0.85265, shaper_tail_margin_mv=310.11

peaking at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper peaking time with a 10 pF strip | at least 0.7, at most 1.3 | 0.9841 | us | fs_0c_1v08 | 0.9841 | 0.9841 | met on the schematic |
| Movement of vref_sh while the shaper forms a 16 fC pulse, after its first 300 ns | at most 0.1 | 0.066953 | mV | fs_0c_1v08 | 0.066953 | 0.066953 | met on the schematic |
| Held amplitude for 8 fC against the line from 0 to 16 fC | at least -0.5, at most 0.5 | -0.1444 | LSB | fs_0c_1v08 | -0.1444 | -0.1444 | met on the schematic |
peaking fs_0c_1v08: strip_current_na=0.20066, csa_shift_mv=5.6073, base=0.34892, peak=0.57543, tpk=2.9841e-06, tpeak_us=0.9841, peak_8fc_mv=226.51, csa_base=0.39502, csa_top=0.42451, t_hi=6.7875e-06, t_lo=1.8883e-05, tau_f_us=12.332, held=0.34875..0.80192, run_a=0.55006, run_b=0.45176, held_vs_peak_pct=-0.19849, lsb_mv=2.4575, held_16fc_mv=453.17, held_8fc_dev_lsb=-0.1444, ref_before=0.35037, ref_worst=6.6953e-05, ref_edge=0.0004631, vref_sh_swing_mv=0.066953, vref_sh_edge_mv=0.4631, tail_top=0.8272, shaper_tail_margin_mv=94.239

peaking at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper peaking time with a 10 pF strip | at least 0.7, at most 1.3 | 0.99449 | us | sf_70c_1v08 | 0.99449 | 0.99449 | met on the schematic |
| Movement of vref_sh while the shaper forms a 16 fC pulse, after its first 300 ns | at most 0.1 | 0.071243 | mV | sf_70c_1v08 | 0.071243 | 0.071243 | met on the schematic |
| Held amplitude for 8 fC against the line from 0 to 16 fC | at least -0.5, at most 0.5 | -0.41743 | LSB | sf_70c_1v08 | -0.41743 | -0.41743 | met on the schematic |
peaking sf_70c_1v08: strip_current_na=0.20075, csa_shift_mv=5.0082, base=0.34884, peak=0.57059, tpk=2.9945e-06, tpeak_us=0.99449, peak_8fc_mv=221.75, csa_base=0.49789, csa_top=0.52728, t_hi=6.1002e-06, t_lo=1.6846e-05, tau_f_us=10.956, held=0.3488..0.79394, run_a=0.54569, run_b=0.4474, held_vs_peak_pct=-0.11116, lsb_mv=2.4573, held_16fc_mv=445.14, held_8fc_dev_lsb=-0.41743, ref_before=0.35102, ref_worst=7.1243e-05, ref_edge=0.0004883, vref_sh_swing_mv=0.071243, vref_sh_edge_mv=0.4883, tail_top=0.75207, shaper_tail_margin_mv=131.94

enc at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage | at most 900 | 569.77 | e | ss_fastrc_0c | 569.77 | 569.77 | met on the schematic |
| Equivalent noise charge, stretch goal | at most 700 | 569.77 | e | ss_fastrc_0c | 569.77 | 569.77 | met on the schematic (stretch) |
enc ss_fastrc_0c: strip_current_na=0.20063, noise_uv=2792.7, base=0.34423, csa_base=0.39501, peak=0.4666, baseline_shift_mv=0.0012, gain_uv_per_e=4.9015, enc_e=569.77

enc at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage | at most 900 | 689.74 | e | ff_slowrc_70c_1v08 | 689.74 | 689.74 | met on the schematic |
| Equivalent noise charge, stretch goal | at most 700 | 689.74 | e | ff_slowrc_70c_1v08 | 689.74 | 689.74 | met on the schematic (stretch) |
enc ff_slowrc_70c_1v08: strip_current_na=0.20078, noise_uv=2852.8, base=0.35152, csa_base=0.50339, peak=0.45477, baseline_shift_mv=0.001, gain_uv_per_e=4.136, enc_e=689.74

enc at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage | at most 900 | 593.93 | e | ss_0c_1v32 | 593.93 | 593.93 | met on the schematic |
| Equivalent noise charge, stretch goal | at most 700 | 593.93 | e | ss_0c_1v32 | 593.93 | 593.93 | met on the schematic (stretch) |
enc ss_0c_1v32: strip_current_na=0.20089, noise_uv=2481.7, base=0.35423, csa_base=0.39707, peak=0.45855, baseline_shift_mv=0.0007, gain_uv_per_e=4.1784, enc_e=593.93

enc at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage | at most 900 | 580.32 | e | fs_0c_1v08 | 580.32 | 580.32 | met on the schematic |
| Equivalent noise charge, stretch goal | at most 700 | 580.32 | e | fs_0c_1v08 | 580.32 | 580.32 | met on the schematic (stretch) |
enc fs_0c_1v08: strip_current_na=0.20066, noise_uv=2625.7, base=0.34892, csa_base=0.39502, peak=0.46188, baseline_shift_mv=0.0004, gain_uv_per_e=4.5245, enc_e=580.32

enc at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage | at most 900 | 655.91 | e | sf_70c_1v08 | 655.91 | 655.91 | met on the schematic |
| Equivalent noise charge, stretch goal | at most 700 | 655.91 | e | sf_70c_1v08 | 655.91 | 655.91 | met on the schematic (stretch) |
enc sf_70c_1v08: strip_current_na=0.20075, noise_uv=2898, base=0.34884, csa_base=0.49789, peak=0.45915, baseline_shift_mv=0.0021, gain_uv_per_e=4.4183, enc_e=655.91

tail at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 0.86171 | LSB | ss_fastrc_0c sample 9 | -0.10686 | 0.86171 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | 0.29747 | LSB | ss_fastrc_0c sample 10 | -0.24552 | 0.29747 | met on the schematic |
tail ss_fastrc_0c mismatch: run_a=0.33083..0.33493(sigma 0.000952), run_b=0.28818..0.29215(sigma 0.00102), lsb_mv=2.6658..2.7178(sigma 0.0193), base=0.3413..0.3454(sigma 0.00091), at_10us=0.34284..0.34632(sigma 0.000814), at_20us=0.34114..0.34525(sigma 0.000939), tail_10us_lsb=-0.10686..0.86171(sigma 0.241), tail_20us_lsb=-0.24552..0.29747(sigma 0.122)

tail at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 0.80176 | LSB | ff_slowrc_70c_1v08 sample 9 | -0.047731 | 0.80176 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -0.45861 | LSB | ff_slowrc_70c_1v08 sample 17 | -0.45861 | 0.097658 | met on the schematic |
tail ff_slowrc_70c_1v08 mismatch: run_a=0.33681..0.34509(sigma 0.0017), run_b=0.30094..0.30954(sigma 0.00175), lsb_mv=2.21..2.2468(sigma 0.0132), base=0.34564..0.35343(sigma 0.00158), at_10us=0.34564..0.35461(sigma 0.00174), at_20us=0.34494..0.35318(sigma 0.00169), tail_10us_lsb=-0.047731..0.80176(sigma 0.236), tail_20us_lsb=-0.45861..0.097658(sigma 0.134)

tail at ss_0c_1v32

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 0.72977 | LSB | ss_0c_1v32 sample 9 | -0.67075 | 0.72977 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -0.59815 | LSB | ss_0c_1v32 sample 17 | -0.59815 | 0.064561 | missed on the schematic |
tail ss_0c_1v32 mismatch: run_a=0.34317..0.34714(sigma 0.000909), run_b=0.30795..0.31171(sigma 0.000962), lsb_mv=2.2012..2.2448(sigma 0.0161), base=0.35123..0.35539(sigma 0.000942), at_10us=0.35191..0.35528(sigma 0.000817), at_20us=0.35078..0.35472(sigma 0.000893), tail_10us_lsb=-0.67075..0.72977(sigma 0.339), tail_20us_lsb=-0.59815..0.064561(sigma 0.179)

tail at fs_0c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 0.83027 | LSB | fs_0c_1v08 sample 9 | -0.21708 | 0.83027 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -0.33107 | LSB | fs_0c_1v08 sample 17 | -0.33107 | 0.24674 | met on the schematic |
tail fs_0c_1v08 mismatch: run_a=0.33638..0.3414(sigma 0.00105), run_b=0.29768..0.30241(sigma 0.00107), lsb_mv=2.4187..2.4705(sigma 0.0177), base=0.34606..0.35058(sigma 0.000956), at_10us=0.34675..0.35156(sigma 0.00102), at_20us=0.34566..0.35069(sigma 0.00104), tail_10us_lsb=-0.21708..0.83027(sigma 0.245), tail_20us_lsb=-0.33107..0.24674(sigma 0.145)

tail at sf_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 0.68883 | LSB | sf_70c_1v08 sample 9 | -0.057832 | 0.68883 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -0.26656 | LSB | sf_70c_1v08 sample 17 | -0.26656 | 0.21375 | met on the schematic |
tail sf_70c_1v08 mismatch: run_a=0.33636..0.34101(sigma 0.00117), run_b=0.29708..0.30206(sigma 0.00122), lsb_mv=2.4212..2.4629(sigma 0.0135), base=0.34563..0.35004(sigma 0.0011), at_10us=0.34574..0.35094(sigma 0.00112), at_20us=0.34532..0.34992(sigma 0.00116), tail_10us_lsb=-0.057832..0.68883(sigma 0.205), tail_20us_lsb=-0.26656..0.21375(sigma 0.109)

transfer at ss_fastrc_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code span for 16 fC above the 0 fC code, typical corner | at least 150, at most 210 | 175 | codes | ss_fastrc_0c | 175 | 175 | met on the schematic |
| Smallest code step between successive charges of 0, 2, 4, 8 and 16 fC | at least 1 | 22 | codes | ss_fastrc_0c | 22 | 22 | met on the schematic |
| Code for 0 fC | at least 4, at most 40 | 20 | codes | ss_fastrc_0c | 20 | 20 | met on the schematic |
| Code span for 16 fC above the 0 fC code | at least 150, at most 210 | 175 | codes | ss_fastrc_0c | 175 | 175 | met on the schematic |
| Overflow flag after converting 16 fC | at most 0 | 0 |  | ss_fastrc_0c | 0 | 0 | met on the schematic |
transfer ss_fastrc_0c: base_csa=0.39501..0.41349, base_ref=0.39135..0.3914, csa_baseline_0fc_mv=3.607, level=2.1097e-09..1.08, code_0fc=20, csa_baseline_2fc_mv=3.6074, code_2fc=42, csa_baseline_4fc_mv=7.3536, code_4fc=64, csa_baseline_8fc_mv=12.348, code_8fc=108, csa_baseline_16fc_mv=22.14, code_16fc=195, pedestal_codes=20, span_16fc_codes=175, min_step_codes=22, overflow_16fc=0

transfer at ff_slowrc_70c_1v08

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code span for 16 fC above the 0 fC code, typical corner | at least 150, at most 210 | 181 | codes | ff_slowrc_70c_1v08 | 181 | 181 | met on the schematic |
| Smallest code step between successive charges of 0, 2, 4, 8 and 16 fC | at least 1 | 22 | codes | ff_slowrc_70c_1v08 | 22 | 22 | met on the schematic |
| Code for 0 fC | at least 4, at most 40 | 27 | codes | ff_slowrc_70c_1v08 | 27 | 27 | met on the schematic |
| Code span for 16 fC above the 0 fC code | at least 150, at most 210 | 181 | codes | ff_slowrc_70c_1v08 | 181 | 181 | met on the schematic |
| Overflow flag after converting 16 fC | at most 0 | 0 |  | ff_slowrc_70c_1v08 | 0 | 0 | met on the schematic |
transfer ff_slowrc_70c_1v08: base_csa=0.50339..0.51817, base_ref=0.50049..0.50055, csa_baseline_0fc_mv=2.8412, level=2.7221e-06..1.08, code_0fc=27, csa_baseline_2fc_mv=2.8415, code_2fc=49, csa_baseline_4fc_mv=5.9764, code_4fc=72, csa_baseline_8fc_mv=10.095, code_8fc=118, csa_baseline_16fc_mv=17.68, code_16fc=208, pedestal_codes=27, span_16fc_codes=181, min_step_codes=22, overflow_16fc=0

