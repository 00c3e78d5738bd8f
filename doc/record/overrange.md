# Over-range run: written by make overrange on commit 6d220c9

overrange at tt

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
overrange tt: base_csa=0.44017, base_ref=0.43533, csa_baseline_mv=4.8394, level=5.9158e-08..1.2, code_event0=110, overflow_event0=0, code_event1=24, overflow_event1=0, code_event2=255, overflow_event2=1, code_event3=24, overflow_event3=0, code_event4=111, overflow_event4=0, code_event5=111, overflow_event5=0, base_sh=0.34925, recovery_us=11.794, shaper_offset_5us_mv=178.4, shaper_offset_10us_mv=1.8231, shaper_offset_15us_mv=-0.7734, shaper_offset_19us_mv=-0.6472, csa_top=0.80067, csa_top_v=0.80067

overrange tt, as the deck printed: csa_baseline_mv=4.8394, code_event0=110, overflow_event0=0, code_event1=24, overflow_event1=0, code_event2=255, overflow_event2=1, code_event3=24, overflow_event3=0, code_event4=111, overflow_event4=0, code_event5=111, overflow_event5=0, recovery_us=11.794, shaper_offset_5us_mv=178.397, shaper_offset_10us_mv=1.8231, shaper_offset_15us_mv=-0.7734, shaper_offset_19us_mv=-0.6472, csa_top_v=0.800669

overrange at ss_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
overrange ss_0c: base_csa=0.395, base_ref=0.38963, csa_baseline_mv=5.3759, level=2.1097e-09..1.08, code_event0=114, overflow_event0=0, code_event1=29, overflow_event1=0, code_event2=255, overflow_event2=1, code_event3=30, overflow_event3=0, code_event4=114, overflow_event4=0, code_event5=115, overflow_event5=0, base_sh=0.35407, recovery_us=11.921, shaper_offset_5us_mv=299.44, shaper_offset_10us_mv=9.1152, shaper_offset_15us_mv=-0.7214, shaper_offset_19us_mv=-0.8779, csa_top=0.73022, csa_top_v=0.73022

overrange ss_0c, as the deck printed: csa_baseline_mv=5.3759, code_event0=114, overflow_event0=0, code_event1=29, overflow_event1=0, code_event2=255, overflow_event2=1, code_event3=30, overflow_event3=0, code_event4=114, overflow_event4=0, code_event5=115, overflow_event5=0, recovery_us=11.9213, shaper_offset_5us_mv=299.437, shaper_offset_10us_mv=9.1152, shaper_offset_15us_mv=-0.7214, shaper_offset_19us_mv=-0.8779, csa_top_v=0.730217

overrange at ss_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
overrange ss_70c: base_csa=0.49618, base_ref=0.4922, csa_baseline_mv=3.9815, level=4.1954e-08..1.08, code_event0=113, overflow_event0=0, code_event1=29, overflow_event1=0, code_event2=255, overflow_event2=1, code_event3=31, overflow_event3=0, code_event4=113, overflow_event4=0, code_event5=114, overflow_event5=0, base_sh=0.3542, recovery_us=14.442, shaper_offset_5us_mv=302.86, shaper_offset_10us_mv=12.366, shaper_offset_15us_mv=1.0492, shaper_offset_19us_mv=0.3062, csa_top=0.82286, csa_top_v=0.82286

overrange ss_70c, as the deck printed: csa_baseline_mv=3.9815, code_event0=113, overflow_event0=0, code_event1=29, overflow_event1=0, code_event2=255, overflow_event2=1, code_event3=31, overflow_event3=0, code_event4=113, overflow_event4=0, code_event5=114, overflow_event5=0, recovery_us=14.4418, shaper_offset_5us_mv=302.857, shaper_offset_10us_mv=12.3661, shaper_offset_15us_mv=1.0492, shaper_offset_19us_mv=0.3062, csa_top_v=0.822856

overrange at ff_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
overrange ff_70c: base_csa=0.52265, base_ref=0.50997, csa_baseline_mv=12.672, level=2.6618e-06..1.32, code_event0=102, overflow_event0=0, code_event1=20, overflow_event1=0, code_event2=255, overflow_event2=1, code_event3=19, overflow_event3=0, code_event4=102, overflow_event4=0, code_event5=102, overflow_event5=0, base_sh=0.34337, recovery_us=14.735, shaper_offset_5us_mv=83.115, shaper_offset_10us_mv=-0.6238, shaper_offset_15us_mv=-1.2174, shaper_offset_19us_mv=-0.6638, csa_top=0.91149, csa_top_v=0.91149

overrange ff_70c, as the deck printed: csa_baseline_mv=12.6725, code_event0=102, overflow_event0=0, code_event1=20, overflow_event1=0, code_event2=255, overflow_event2=1, code_event3=19, overflow_event3=0, code_event4=102, overflow_event4=0, code_event5=102, overflow_event5=0, recovery_us=14.7346, shaper_offset_5us_mv=83.1154, shaper_offset_10us_mv=-0.6238, shaper_offset_15us_mv=-1.2174, shaper_offset_19us_mv=-0.6638, csa_top_v=0.911491

