# Attempt nqs_xmk4: written by corners/record_attempt.sh on commit 8387408

A check of the noise model, not a design trial: the leakage source xmk4 of the reset in the kit's
RF mode (rfmode=1), which turns on the PSP model's non-quasi-static charge (swnqs = 5) and its
gate and bulk resistances, against doc/record/attempts/nqs_reference.md, the same commit as it
is. Both run enc_breakdown on the schematic core, since the extraction names no devices for a
switch of one instance.
base: 6ff1a2c
config: signoff/achrun.toml
bench: enc_breakdown
corners: ss_70c,ff_70c
netlist: schematic


enc_breakdown at ss_70c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
enc_breakdown ss_70c: strip_current_na=0.2007, noise_uv=2166.5, base=0.35407, csa_base=0.49592, peak=0.45708, baseline_shift_mv=0.0134, gain_uv_per_e=4.1263, enc_e=525.06, csa_e=362.9, fb_e=264.9, shp_e=238.6, ref_e=86.1, strip_e=72.8, bias_e=64.3, bench_e=6.2, sh_e=2.2, rd_e=0.6, cmp_e=0.5, trk_e=0.2, trkb_e=0, rden_e=0, hen_e=0, rdenb_e=0, cmpload_e=0, csa_input_e=295.7, csa_fold_sink_e=170.1, csa_cascodes_e=33.9, csa_load_e=68.4, csa_bias_mirrors_e=76.6, csa_vbn_filter_e=60.3 and 164 more

enc_breakdown ss_70c, as the deck printed: strip_current_na=0.200705, noise_uv=2166.53, baseline_shift_mv=0.0134, gain_uv_per_e=4.12628, enc_e=525.056, csa_e=362.9, fb_e=264.9, shp_e=238.6, ref_e=86.1, strip_e=72.8, bias_e=64.3, bench_e=6.2, sh_e=2.2, rd_e=0.6, cmp_e=0.5, trk_e=0.2, trkb_e=0.0, rden_e=0.0, hen_e=0.0, rdenb_e=0.0, cmpload_e=0.0, csa_input_e=295.7, csa_fold_sink_e=170.1, csa_cascodes_e=33.9, csa_load_e=68.4, csa_bias_mirrors_e=76.6, csa_vbn_filter_e=60.3, fb_reset_e=229.1, fb_pz_source_e=83.5, fb_pz_sink_e=69.9, fb_replica_e=76.3, shp_r1_e=150.6, shp_r2_r3_e=69.1, shp_amplifier_e=144.8, shp_reference_buffer_e=87.7, shp_holder_e=25.7, shp_bias_e=13.4, csa_xm1_e=295.7, csa_xm1_flicker_e=188.2, csa_xm1_thermal_e=194.1, csa_xm1_gate_e=115.5, fb_xmk4_e=173.5, fb_xmk4_flicker_e=10.7, fb_xmk4_thermal_e=144.2, fb_xmk4_gate_e=95.7, csa_xm2_e=170.1, csa_xm2_flicker_e=120.2, csa_xm2_thermal_e=107.4, csa_xm2_gate_e=54.3, shp_xr1_e=150.6, fb_xmt_e=120.3, fb_xmt_flicker_e=0.9, fb_xmt_thermal_e=63.0, fb_xmt_gate_e=102.5, fb_xmr8_e=75.8, fb_xmr8_flicker_e=8.3, fb_xmr8_thermal_e=63.2, fb_xmr8_gate_e=41.2, csa_xm5_e=68.4, csa_xm5_flicker_e=31.6, csa_xm5_thermal_e=55.0, csa_xm5_gate_e=25.5, fb_xmk1_e=67.8, fb_xmk1_flicker_e=2.0, fb_xmk1_thermal_e=57.5, fb_xmk1_gate_e=35.8, shp_xmb1p_e=67.7, shp_xmb1p_flicker_e=58.1, shp_xmb1p_thermal_e=30.2, shp_xmb1p_gate_e=17.2, shp_xmb2p_e=67.7, shp_xmb2p_flicker_e=58.1, shp_xmb2p_thermal_e=30.2, shp_xmb2p_gate_e=17.2, shp_xr3_e=67.5, shp_xma1_e=67.3, shp_xma1_flicker_e=57.8, shp_xma1_thermal_e=29.8, shp_xma1_gate_e=17.1, shp_xma2_e=67.3, shp_xma2_flicker_e=57.8, shp_xma2_thermal_e=29.8, shp_xma2_gate_e=17.1, fb_xmr6_e=60.8, fb_xmr6_flicker_e=1.8, fb_xmr6_thermal_e=46.7, fb_xmr6_gate_e=38.8, csa_xrb1_e=60.3, fb_xmr4_e=58.0, fb_xmr4_flicker_e=3.5, fb_xmr4_thermal_e=48.1, fb_xmr4_gate_e=32.1, fb_xmk2_e=55.9, fb_xmk2_flicker_e=1.9, fb_xmk2_thermal_e=46.4, fb_xmk2_gate_e=31.1, csa_xmb4_e=55.0, csa_xmb4_flicker_e=43.4, csa_xmb4_thermal_e=30.0, csa_xmb4_gate_e=15.5, shp_xba_e=53.7, shp_xba_flicker_e=26.0, shp_xba_thermal_e=40.1, shp_xba_gate_e=24.5, shp_xbb_e=53.6, shp_xbb_flicker_e=26.0, shp_xbb_thermal_e=40.1, shp_xbb_gate_e=24.4, strip_rstrip_e=53.5, strip_dleak_e=49.4, ref_xrped_e=46.1, ref_xped_e=41.3, ref_xped_flicker_e=2.6, ref_xped_thermal_e=34.6, ref_xped_gate_e=22.4, bias_xp2_e=41.3, bias_xp2_flicker_e=24.8, bias_xp2_thermal_e=29.9, bias_xp2_gate_e=13.9, ref_xpd_e=41.1, ref_xpd_flicker_e=3.8, ref_xpd_thermal_e=36.2, ref_xpd_gate_e=19.1, fb_xmtr_e=40.9, fb_xmtr_flicker_e=0.3, fb_xmtr_thermal_e=20.9, fb_xmtr_gate_e=35.2, ref_xpo_e=38.8, ref_xpo_flicker_e=2.7, ref_xpo_thermal_e=37.4, ref_xpo_gate_e=9.7, shp_xml2_e=36.5, shp_xml2_flicker_e=26.1, shp_xml2_thermal_e=23.0, shp_xml2_gate_e=10.9, shp_xml1_e=34.7, shp_xml1_flicker_e=25.1, shp_xml1_thermal_e=21.6, shp_xml1_gate_e=10.4, csa_xm3_e=33.3, csa_xm3_flicker_e=17.7, csa_xm3_thermal_e=23.8, csa_xm3_gate_e=15.1, shp_xbl2_e=30.9, shp_xbl2_flicker_e=12.0, shp_xbl2_thermal_e=25.1, shp_xbl2_gate_e=13.6, bias_xr1_e=30.4, shp_xbl1_e=29.9, shp_xbl1_flicker_e=11.6, shp_xbl1_thermal_e=24.2, shp_xbl1_gate_e=13.2, fb_xmf5_e=29.2, fb_xmf5_flicker_e=14.0, fb_xmf5_thermal_e=21.4, fb_xmf5_gate_e=14.0, fb_xmf2_e=27.9, fb_xmf2_flicker_e=6.4, fb_xmf2_thermal_e=22.7, fb_xmf2_gate_e=14.9, shp_xhp_e=24.1, shp_xhp_flicker_e=20.4, shp_xhp_thermal_e=11.4, shp_xhp_gate_e=5.8, bias_xn1_e=23.6, bias_xn1_flicker_e=14.3, bias_xn1_thermal_e=15.7, bias_xn1_gate_e=10.2, csa_xmb6_e=23.2, csa_xmb6_flicker_e=15.4, csa_xmb6_thermal_e=15.3, csa_xmb6_gate_e=8.0, csa_xcb1_e=22.7, csa_xcb1_flicker_e=0.0, csa_xcb1_thermal_e=0.0, csa_xcb1_gate_e=16.6, csa_xrpf_e=22.5, csa_xmb1_e=21.0, csa_xmb1_flicker_e=19.9, csa_xmb1_thermal_e=6.2, csa_xmb1_gate_e=3.2, fb_xmf1_e=20.9, fb_xmf1_flicker_e=7.5, fb_xmf1_thermal_e=16.3, fb_xmf1_gate_e=10.7, fb_xmr1_e=20.7, fb_xmr1_flicker_e=2.2, fb_xmr1_thermal_e=17.2, fb_xmr1_gate_e=11.3, unmatched_e=0.0, summed_e=525.1

enc_breakdown at ff_70c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
enc_breakdown ff_70c: strip_current_na=0.20105, noise_uv=2691.8, base=0.34344, csa_base=0.52729, peak=0.46667, baseline_shift_mv=0.0468, gain_uv_per_e=4.9356, enc_e=545.38, csa_e=404.4, fb_e=279.5, shp_e=206.8, strip_e=75.4, ref_e=65.7, bias_e=54.1, bench_e=6.2, sh_e=1.3, cmp_e=0.5, rd_e=0.4, trk_e=0.1, trkb_e=0, rden_e=0, hen_e=0, rdenb_e=0, cmpload_e=0, csa_input_e=338, csa_fold_sink_e=183.9, csa_cascodes_e=34.8, csa_load_e=80.7, csa_bias_mirrors_e=69.6, csa_vbn_filter_e=54.1 and 151 more

enc_breakdown ff_70c, as the deck printed: strip_current_na=0.201051, noise_uv=2691.78, baseline_shift_mv=0.0468, gain_uv_per_e=4.93561, enc_e=545.379, csa_e=404.4, fb_e=279.5, shp_e=206.8, strip_e=75.4, ref_e=65.7, bias_e=54.1, bench_e=6.2, sh_e=1.3, cmp_e=0.5, rd_e=0.4, trk_e=0.1, trkb_e=0.0, rden_e=0.0, hen_e=0.0, rdenb_e=0.0, cmpload_e=0.0, csa_input_e=338.0, csa_fold_sink_e=183.9, csa_cascodes_e=34.8, csa_load_e=80.7, csa_bias_mirrors_e=69.6, csa_vbn_filter_e=54.1, fb_reset_e=244.2, fb_pz_source_e=83.0, fb_pz_sink_e=70.9, fb_replica_e=81.1, shp_r1_e=136.7, shp_r2_r3_e=63.6, shp_amplifier_e=118.4, shp_reference_buffer_e=74.0, shp_holder_e=22.0, shp_bias_e=8.2, csa_xm1_e=338.0, csa_xm1_flicker_e=172.2, csa_xm1_thermal_e=228.9, csa_xm1_gate_e=137.0, fb_xmk4_e=191.6, fb_xmk4_flicker_e=12.0, fb_xmk4_thermal_e=159.4, fb_xmk4_gate_e=105.5, csa_xm2_e=183.9, csa_xm2_flicker_e=113.7, csa_xm2_thermal_e=128.8, csa_xm2_gate_e=65.4, shp_xr1_e=136.7, fb_xmt_e=122.4, fb_xmt_flicker_e=0.7, fb_xmt_thermal_e=53.3, fb_xmt_gate_e=110.2, csa_xm5_e=80.7, csa_xm5_flicker_e=33.4, csa_xm5_thermal_e=66.0, csa_xm5_gate_e=32.4, fb_xmr8_e=74.5, fb_xmr8_flicker_e=7.4, fb_xmr8_thermal_e=62.3, fb_xmr8_gate_e=40.3, fb_xmk1_e=71.6, fb_xmk1_flicker_e=1.8, fb_xmk1_thermal_e=60.4, fb_xmk1_gate_e=38.3, fb_xmr4_e=64.4, fb_xmr4_flicker_e=4.0, fb_xmr4_thermal_e=53.3, fb_xmr4_gate_e=35.7, strip_rstrip_e=63.7, fb_xmr6_e=62.2, fb_xmr6_flicker_e=1.6, fb_xmr6_thermal_e=46.3, fb_xmr6_gate_e=41.5, shp_xr3_e=62.1, shp_xmb1p_e=55.2, shp_xmb1p_flicker_e=45.1, shp_xmb1p_thermal_e=27.8, shp_xmb1p_gate_e=15.2, shp_xmb2p_e=55.2, shp_xmb2p_flicker_e=45.1, shp_xmb2p_thermal_e=27.8, shp_xmb2p_gate_e=15.2, shp_xma1_e=54.7, shp_xma1_flicker_e=45.0, shp_xma1_thermal_e=27.1, shp_xma1_gate_e=15.0, shp_xma2_e=54.7, shp_xma2_flicker_e=45.0, shp_xma2_thermal_e=27.1, shp_xma2_gate_e=15.0, csa_xrb1_e=54.1, fb_xmk2_e=50.7, fb_xmk2_flicker_e=1.7, fb_xmk2_thermal_e=42.0, fb_xmk2_gate_e=28.3, shp_xbb_e=45.5, shp_xbb_flicker_e=19.9, shp_xbb_thermal_e=35.1, shp_xbb_gate_e=21.0, shp_xba_e=45.5, shp_xba_flicker_e=19.9, shp_xba_thermal_e=35.1, shp_xba_gate_e=21.0, csa_xcb1_e=41.9, csa_xcb1_flicker_e=0.0, csa_xcb1_thermal_e=0.0, csa_xcb1_gate_e=21.0, csa_xmb4_e=41.8, csa_xmb4_flicker_e=30.8, csa_xmb4_thermal_e=25.1, csa_xmb4_gate_e=12.9, ref_xrped_e=41.5, fb_xmtr_e=40.6, fb_xmtr_flicker_e=0.2, fb_xmtr_thermal_e=17.6, fb_xmtr_gate_e=36.5, strip_dleak_e=40.5, csa_xm3_e=34.7, csa_xm3_flicker_e=15.9, csa_xm3_thermal_e=26.0, csa_xm3_gate_e=16.5, bias_xp2_e=33.6, bias_xp2_flicker_e=18.3, bias_xp2_thermal_e=25.6, bias_xp2_gate_e=11.7, ref_xpo_e=32.0, ref_xpo_flicker_e=1.7, ref_xpo_thermal_e=31.1, ref_xpo_gate_e=7.5, shp_xml2_e=30.3, shp_xml2_flicker_e=19.9, shp_xml2_thermal_e=20.8, shp_xml2_gate_e=9.6, fb_xmf2_e=29.3, fb_xmf2_flicker_e=5.8, fb_xmf2_thermal_e=24.1, fb_xmf2_gate_e=15.7, fb_xmf5_e=28.5, fb_xmf5_flicker_e=12.3, fb_xmf5_thermal_e=21.5, fb_xmf5_gate_e=14.0, shp_xml1_e=28.3, shp_xml1_flicker_e=18.9, shp_xml1_thermal_e=19.1, shp_xml1_gate_e=9.0, bias_xr1_e=26.7, ref_xpd_e=26.7, ref_xpd_flicker_e=2.1, ref_xpd_thermal_e=23.4, ref_xpd_gate_e=12.7, ref_xped_e=26.4, ref_xped_flicker_e=1.4, ref_xped_thermal_e=22.1, ref_xped_gate_e=14.4, shp_xbl2_e=25.9, shp_xbl2_flicker_e=9.0, shp_xbl2_thermal_e=21.5, shp_xbl2_gate_e=11.3, shp_xbl1_e=24.9, shp_xbl1_flicker_e=8.6, shp_xbl1_thermal_e=20.7, shp_xbl1_gate_e=10.9, fb_xmr1_e=22.0, fb_xmr1_flicker_e=1.9, fb_xmr1_thermal_e=18.3, fb_xmr1_gate_e=12.1, fb_xmf1_e=21.7, fb_xmf1_flicker_e=6.6, fb_xmf1_thermal_e=17.3, fb_xmf1_gate_e=11.3, shp_xhp_e=20.4, shp_xhp_flicker_e=16.6, shp_xhp_thermal_e=10.6, shp_xhp_gate_e=5.2, unmatched_e=0.0, summed_e=545.4

