# Attempt nqs_xmk4: written by corners/record_attempt.sh on commit 9d3d1b3

A check of the noise model, not a design trial: the leakage source xmk4 of the reset in the kit's
RF mode (rfmode=1), which turns on the PSP model's non-quasi-static charge (swnqs = 5) and its
gate and bulk resistances, against doc/record/attempts/nqs_reference.md, the same commit as it
is. Both run enc_breakdown on the schematic core, since the extraction names no devices for a
switch of one instance.
base: 9d3d1b3
config: signoff/achrun.toml
bench: enc_breakdown
corners: ss_70c,ff_70c
netlist: schematic


enc_breakdown at ss_70c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
enc_breakdown ss_70c: strip_current_na=0.2007, noise_uv=2166.5, base=0.35407, csa_base=0.49592, peak=0.45217, baseline_shift_mv=0.0134, gain_uv_per_e=3.9295, enc_e=551.35, csa_e=381.1, fb_e=278.1, shp_e=250.6, ref_e=90.4, strip_e=76.5, bias_e=67.5, bench_e=6.5, sh_e=2.4, rd_e=0.6, cmp_e=0.6, trk_e=0.2, trkb_e=0, rden_e=0, hen_e=0, rdenb_e=0, cmpload_e=0, csa_input_e=310.5, csa_fold_sink_e=178.6, csa_cascodes_e=35.5, csa_load_e=71.8, csa_bias_mirrors_e=80.5, csa_vbn_filter_e=63.3 and 164 more

enc_breakdown ss_70c, as the deck printed: strip_current_na=0.200705, noise_uv=2166.53, baseline_shift_mv=0.0134, gain_uv_per_e=3.92949, enc_e=551.352, csa_e=381.1, fb_e=278.1, shp_e=250.6, ref_e=90.4, strip_e=76.5, bias_e=67.5, bench_e=6.5, sh_e=2.4, rd_e=0.6, cmp_e=0.6, trk_e=0.2, trkb_e=0.0, rden_e=0.0, hen_e=0.0, rdenb_e=0.0, cmpload_e=0.0, csa_input_e=310.5, csa_fold_sink_e=178.6, csa_cascodes_e=35.5, csa_load_e=71.8, csa_bias_mirrors_e=80.5, csa_vbn_filter_e=63.3, fb_reset_e=240.5, fb_pz_source_e=87.7, fb_pz_sink_e=73.4, fb_replica_e=80.2, shp_r1_e=158.1, shp_r2_r3_e=72.6, shp_amplifier_e=152.1, shp_reference_buffer_e=92.1, shp_holder_e=26.9, shp_bias_e=14.1, csa_xm1_e=310.5, csa_xm1_flicker_e=197.6, csa_xm1_thermal_e=203.8, csa_xm1_gate_e=121.2, fb_xmk4_e=182.2, fb_xmk4_flicker_e=11.2, fb_xmk4_thermal_e=151.5, fb_xmk4_gate_e=100.5, csa_xm2_e=178.6, csa_xm2_flicker_e=126.2, csa_xm2_thermal_e=112.8, csa_xm2_gate_e=57.0, shp_xr1_e=158.1, fb_xmt_e=126.3, fb_xmt_flicker_e=1.0, fb_xmt_thermal_e=66.2, fb_xmt_gate_e=107.6, fb_xmr8_e=79.6, fb_xmr8_flicker_e=8.7, fb_xmr8_thermal_e=66.3, fb_xmr8_gate_e=43.2, csa_xm5_e=71.8, csa_xm5_flicker_e=33.2, csa_xm5_thermal_e=57.8, csa_xm5_gate_e=26.8, fb_xmk1_e=71.1, fb_xmk1_flicker_e=2.1, fb_xmk1_thermal_e=60.4, fb_xmk1_gate_e=37.6, shp_xmb1p_e=71.1, shp_xmb1p_flicker_e=61.0, shp_xmb1p_thermal_e=31.7, shp_xmb1p_gate_e=18.1, shp_xmb2p_e=71.1, shp_xmb2p_flicker_e=61.0, shp_xmb2p_thermal_e=31.7, shp_xmb2p_gate_e=18.1, shp_xr3_e=70.9, shp_xma1_e=70.6, shp_xma1_flicker_e=60.7, shp_xma1_thermal_e=31.3, shp_xma1_gate_e=17.9, shp_xma2_e=70.6, shp_xma2_flicker_e=60.7, shp_xma2_thermal_e=31.3, shp_xma2_gate_e=17.9, fb_xmr6_e=63.8, fb_xmr6_flicker_e=1.9, fb_xmr6_thermal_e=49.1, fb_xmr6_gate_e=40.8, csa_xrb1_e=63.3, fb_xmr4_e=60.9, fb_xmr4_flicker_e=3.7, fb_xmr4_thermal_e=50.5, fb_xmr4_gate_e=33.7, fb_xmk2_e=58.7, fb_xmk2_flicker_e=2.0, fb_xmk2_thermal_e=48.7, fb_xmk2_gate_e=32.6, csa_xmb4_e=57.7, csa_xmb4_flicker_e=45.6, csa_xmb4_thermal_e=31.5, csa_xmb4_gate_e=16.3, shp_xba_e=56.4, shp_xba_flicker_e=27.3, shp_xba_thermal_e=42.2, shp_xba_gate_e=25.7, shp_xbb_e=56.3, shp_xbb_flicker_e=27.4, shp_xbb_thermal_e=42.1, shp_xbb_gate_e=25.6, strip_rstrip_e=56.2, strip_dleak_e=51.8, ref_xrped_e=48.4, ref_xped_e=43.4, ref_xped_flicker_e=2.7, ref_xped_thermal_e=36.3, ref_xped_gate_e=23.5, bias_xp2_e=43.3, bias_xp2_flicker_e=26.0, bias_xp2_thermal_e=31.4, bias_xp2_gate_e=14.6, ref_xpd_e=43.2, ref_xpd_flicker_e=4.0, ref_xpd_thermal_e=38.1, ref_xpd_gate_e=20.0, fb_xmtr_e=43.0, fb_xmtr_flicker_e=0.3, fb_xmtr_thermal_e=21.9, fb_xmtr_gate_e=37.0, ref_xpo_e=40.7, ref_xpo_flicker_e=2.8, ref_xpo_thermal_e=39.3, ref_xpo_gate_e=10.2, shp_xml2_e=38.3, shp_xml2_flicker_e=27.4, shp_xml2_thermal_e=24.1, shp_xml2_gate_e=11.4, shp_xml1_e=36.4, shp_xml1_flicker_e=26.4, shp_xml1_thermal_e=22.6, shp_xml1_gate_e=10.9, csa_xm3_e=34.9, csa_xm3_flicker_e=18.6, csa_xm3_thermal_e=25.0, csa_xm3_gate_e=15.9, shp_xbl2_e=32.5, shp_xbl2_flicker_e=12.6, shp_xbl2_thermal_e=26.3, shp_xbl2_gate_e=14.3, bias_xr1_e=31.9, shp_xbl1_e=31.4, shp_xbl1_flicker_e=12.2, shp_xbl1_thermal_e=25.4, shp_xbl1_gate_e=13.8, fb_xmf5_e=30.7, fb_xmf5_flicker_e=14.7, fb_xmf5_thermal_e=22.5, fb_xmf5_gate_e=14.7, fb_xmf2_e=29.3, fb_xmf2_flicker_e=6.8, fb_xmf2_thermal_e=23.9, fb_xmf2_gate_e=15.6, shp_xhp_e=25.3, shp_xhp_flicker_e=21.4, shp_xhp_thermal_e=11.9, shp_xhp_gate_e=6.1, bias_xn1_e=24.8, bias_xn1_flicker_e=15.1, bias_xn1_thermal_e=16.5, bias_xn1_gate_e=10.7, csa_xmb6_e=24.3, csa_xmb6_flicker_e=16.2, csa_xmb6_thermal_e=16.1, csa_xmb6_gate_e=8.4, csa_xcb1_e=23.8, csa_xcb1_flicker_e=0.0, csa_xcb1_thermal_e=0.0, csa_xcb1_gate_e=17.4, csa_xrpf_e=23.6, csa_xmb1_e=22.1, csa_xmb1_flicker_e=20.8, csa_xmb1_thermal_e=6.5, csa_xmb1_gate_e=3.4, fb_xmf1_e=22.0, fb_xmf1_flicker_e=7.8, fb_xmf1_thermal_e=17.2, fb_xmf1_gate_e=11.2, fb_xmr1_e=21.7, fb_xmr1_flicker_e=2.3, fb_xmr1_thermal_e=18.1, fb_xmr1_gate_e=11.9, unmatched_e=0.0, summed_e=551.4

enc_breakdown at ff_70c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
enc_breakdown ff_70c: strip_current_na=0.20105, noise_uv=2691.8, base=0.34344, csa_base=0.52729, peak=0.46077, baseline_shift_mv=0.0468, gain_uv_per_e=4.6997, enc_e=572.76, csa_e=424.7, fb_e=293.5, shp_e=217.2, strip_e=79.2, ref_e=69, bias_e=56.9, bench_e=6.5, sh_e=1.3, cmp_e=0.6, rd_e=0.5, trk_e=0.1, trkb_e=0, rden_e=0, hen_e=0, rdenb_e=0, cmpload_e=0, csa_input_e=355, csa_fold_sink_e=193.1, csa_cascodes_e=36.6, csa_load_e=84.8, csa_bias_mirrors_e=73.1, csa_vbn_filter_e=56.8 and 155 more

enc_breakdown ff_70c, as the deck printed: strip_current_na=0.201051, noise_uv=2691.78, baseline_shift_mv=0.0468, gain_uv_per_e=4.69965, enc_e=572.761, csa_e=424.7, fb_e=293.5, shp_e=217.2, strip_e=79.2, ref_e=69.0, bias_e=56.9, bench_e=6.5, sh_e=1.3, cmp_e=0.6, rd_e=0.5, trk_e=0.1, trkb_e=0.0, rden_e=0.0, hen_e=0.0, rdenb_e=0.0, cmpload_e=0.0, csa_input_e=355.0, csa_fold_sink_e=193.1, csa_cascodes_e=36.6, csa_load_e=84.8, csa_bias_mirrors_e=73.1, csa_vbn_filter_e=56.8, fb_reset_e=256.4, fb_pz_source_e=87.1, fb_pz_sink_e=74.5, fb_replica_e=85.2, shp_r1_e=143.6, shp_r2_r3_e=66.8, shp_amplifier_e=124.3, shp_reference_buffer_e=77.7, shp_holder_e=23.1, shp_bias_e=8.6, csa_xm1_e=355.0, csa_xm1_flicker_e=180.9, csa_xm1_thermal_e=240.4, csa_xm1_gate_e=143.9, fb_xmk4_e=201.2, fb_xmk4_flicker_e=12.6, fb_xmk4_thermal_e=167.4, fb_xmk4_gate_e=110.8, csa_xm2_e=193.1, csa_xm2_flicker_e=119.4, csa_xm2_thermal_e=135.3, csa_xm2_gate_e=68.7, shp_xr1_e=143.6, fb_xmt_e=128.6, fb_xmt_flicker_e=0.8, fb_xmt_thermal_e=55.9, fb_xmt_gate_e=115.7, csa_xm5_e=84.8, csa_xm5_flicker_e=35.1, csa_xm5_thermal_e=69.3, csa_xm5_gate_e=34.0, fb_xmr8_e=78.3, fb_xmr8_flicker_e=7.8, fb_xmr8_thermal_e=65.4, fb_xmr8_gate_e=42.3, fb_xmk1_e=75.2, fb_xmk1_flicker_e=1.9, fb_xmk1_thermal_e=63.5, fb_xmk1_gate_e=40.2, fb_xmr4_e=67.6, fb_xmr4_flicker_e=4.2, fb_xmr4_thermal_e=56.0, fb_xmr4_gate_e=37.5, strip_rstrip_e=66.9, fb_xmr6_e=65.3, fb_xmr6_flicker_e=1.7, fb_xmr6_thermal_e=48.6, fb_xmr6_gate_e=43.6, shp_xr3_e=65.2, shp_xmb1p_e=58.0, shp_xmb1p_flicker_e=47.4, shp_xmb1p_thermal_e=29.2, shp_xmb1p_gate_e=16.0, shp_xmb2p_e=58.0, shp_xmb2p_flicker_e=47.4, shp_xmb2p_thermal_e=29.2, shp_xmb2p_gate_e=16.0, shp_xma1_e=57.4, shp_xma1_flicker_e=47.3, shp_xma1_thermal_e=28.4, shp_xma1_gate_e=15.8, shp_xma2_e=57.4, shp_xma2_flicker_e=47.3, shp_xma2_thermal_e=28.4, shp_xma2_gate_e=15.8, csa_xrb1_e=56.8, fb_xmk2_e=53.2, fb_xmk2_flicker_e=1.8, fb_xmk2_thermal_e=44.1, fb_xmk2_gate_e=29.7, shp_xbb_e=47.8, shp_xbb_flicker_e=20.9, shp_xbb_thermal_e=36.8, shp_xbb_gate_e=22.1, shp_xba_e=47.8, shp_xba_flicker_e=20.9, shp_xba_thermal_e=36.8, shp_xba_gate_e=22.1, csa_xcb1_e=44.0, csa_xcb1_flicker_e=0.0, csa_xcb1_thermal_e=0.0, csa_xcb1_gate_e=22.1, csa_xmb4_e=43.9, csa_xmb4_flicker_e=32.3, csa_xmb4_thermal_e=26.4, csa_xmb4_gate_e=13.5, ref_xrped_e=43.6, fb_xmtr_e=42.6, fb_xmtr_flicker_e=0.3, fb_xmtr_thermal_e=18.5, fb_xmtr_gate_e=38.3, strip_dleak_e=42.5, csa_xm3_e=36.4, csa_xm3_flicker_e=16.7, csa_xm3_thermal_e=27.3, csa_xm3_gate_e=17.3, bias_xp2_e=35.3, bias_xp2_flicker_e=19.2, bias_xp2_thermal_e=26.9, bias_xp2_gate_e=12.3, ref_xpo_e=33.7, ref_xpo_flicker_e=1.8, ref_xpo_thermal_e=32.6, ref_xpo_gate_e=7.8, shp_xml2_e=31.9, shp_xml2_flicker_e=21.0, shp_xml2_thermal_e=21.8, shp_xml2_gate_e=10.0, fb_xmf2_e=30.8, fb_xmf2_flicker_e=6.1, fb_xmf2_thermal_e=25.3, fb_xmf2_gate_e=16.5, fb_xmf5_e=29.9, fb_xmf5_flicker_e=12.9, fb_xmf5_thermal_e=22.6, fb_xmf5_gate_e=14.7, shp_xml1_e=29.8, shp_xml1_flicker_e=19.9, shp_xml1_thermal_e=20.0, shp_xml1_gate_e=9.5, bias_xr1_e=28.0, ref_xpd_e=28.0, ref_xpd_flicker_e=2.2, ref_xpd_thermal_e=24.5, ref_xpd_gate_e=13.3, ref_xped_e=27.8, ref_xped_flicker_e=1.5, ref_xped_thermal_e=23.3, ref_xped_gate_e=15.1, shp_xbl2_e=27.2, shp_xbl2_flicker_e=9.4, shp_xbl2_thermal_e=22.6, shp_xbl2_gate_e=11.9, shp_xbl1_e=26.2, shp_xbl1_flicker_e=9.1, shp_xbl1_thermal_e=21.7, shp_xbl1_gate_e=11.5, fb_xmr1_e=23.1, fb_xmr1_flicker_e=2.0, fb_xmr1_thermal_e=19.2, fb_xmr1_gate_e=12.7, fb_xmf1_e=22.8, fb_xmf1_flicker_e=6.9, fb_xmf1_thermal_e=18.1, fb_xmf1_gate_e=11.8, shp_xhp_e=21.4, shp_xhp_flicker_e=17.4, shp_xhp_thermal_e=11.1, shp_xhp_gate_e=5.5, bias_xn1_e=20.4, bias_xn1_flicker_e=11.1, bias_xn1_thermal_e=14.6, bias_xn1_gate_e=8.9, unmatched_e=0.0, summed_e=572.8

