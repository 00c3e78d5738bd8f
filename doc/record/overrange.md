# Over-range run: written by make overrange on commit b8064f1

overrange at tt

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
overrange tt: base_csa=0.44017, base_ref=0.43533, csa_baseline_mv=4.8401, level=5.9158e-08..1.2, code_event0=114, overflow_event0=0, code_event1=24, overflow_event1=0, code_event2=255, overflow_event2=1, code_event3=24, overflow_event3=0, code_event4=115, overflow_event4=0, code_event5=115, overflow_event5=0, base_sh=0.34926, recovery_us=11.798, shaper_offset_5us_mv=185.57, shaper_offset_10us_mv=1.8365, shaper_offset_15us_mv=-0.8875, shaper_offset_19us_mv=-0.7741, csa_top=0.8193, csa_top_v=0.8193

overrange at ss_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
overrange ss_0c: base_csa=0.395, base_ref=0.38963, csa_baseline_mv=5.3747, level=2.1097e-09..1.08, code_event0=118, overflow_event0=0, code_event1=29, overflow_event1=0, code_event2=255, overflow_event2=1, code_event3=30, overflow_event3=0, code_event4=119, overflow_event4=0, code_event5=119, overflow_event5=0, base_sh=0.35408, recovery_us=11.921, shaper_offset_5us_mv=310.15, shaper_offset_10us_mv=9.5268, shaper_offset_15us_mv=-0.7732, shaper_offset_19us_mv=-0.9482, csa_top=0.74749, csa_top_v=0.7475

overrange at ss_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
overrange ss_70c: base_csa=0.49618, base_ref=0.4922, csa_baseline_mv=3.9792, level=4.1954e-08..1.08, code_event0=117, overflow_event0=0, code_event1=29, overflow_event1=0, code_event2=255, overflow_event2=1, code_event3=32, overflow_event3=0, code_event4=117, overflow_event4=0, code_event5=118, overflow_event5=0, base_sh=0.35422, recovery_us=17.018, shaper_offset_5us_mv=313.49, shaper_offset_10us_mv=14.032, shaper_offset_15us_mv=1.8941, shaper_offset_19us_mv=0.8241, csa_top=0.83898, csa_top_v=0.83898

overrange at ff_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
overrange ff_70c: base_csa=0.52265, base_ref=0.50997, csa_baseline_mv=12.673, level=2.6618e-06..1.32, code_event0=106, overflow_event0=0, code_event1=20, overflow_event1=0, code_event2=255, overflow_event2=1, code_event3=19, overflow_event3=0, code_event4=106, overflow_event4=0, code_event5=106, overflow_event5=0, base_sh=0.34338, recovery_us=16.566, shaper_offset_5us_mv=86.797, shaper_offset_10us_mv=-0.781, shaper_offset_15us_mv=-1.4434, shaper_offset_19us_mv=-0.9154, csa_top=0.93166, csa_top_v=0.93166

