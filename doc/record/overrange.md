# Over-range run: written by make overrange on commit 5332fca

overrange at ss_0c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
overrange ss_0c: base_csa=0.39139, base_ref=0.38661, csa_baseline_mv=4.7793, level=2.1097e-09..1.08, code_event0=119, overflow_event0=0, code_event1=28, overflow_event1=0, code_event2=255, overflow_event2=1, code_event3=30, overflow_event3=0, code_event4=120, overflow_event4=0, code_event5=119, overflow_event5=0, base_sh=0.35385, recovery_us=19.986, shaper_offset_5us_mv=305.59, shaper_offset_10us_mv=8.7606, shaper_offset_15us_mv=-0.9307, shaper_offset_19us_mv=-1.2609, csa_top=0.747, csa_top_v=0.747

overrange at ff_70c

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
overrange ff_70c: base_csa=0.51555, base_ref=0.51103, csa_baseline_mv=4.5238, level=2.6618e-06..1.32, code_event0=107, overflow_event0=0, code_event1=19, overflow_event1=0, code_event2=255, overflow_event2=1, code_event3=17, overflow_event3=0, code_event4=105, overflow_event4=0, code_event5=105, overflow_event5=0, base_sh=0.34229, recovery_us=19.988, shaper_offset_5us_mv=74.898, shaper_offset_10us_mv=-5.3705, shaper_offset_15us_mv=-6.5878, shaper_offset_19us_mv=-6.5522, csa_top=0.9292, csa_top_v=0.9292

