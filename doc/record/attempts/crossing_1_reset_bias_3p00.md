# Attempt crossing_1_reset_bias_3p00: written by corners/record_attempt.sh on commit e355cc5

Attempt 1 at the tail 20 us after 16 fC at ss, 1.32 V, 0 C: the reset's bias current (ib_fb, xp6 in
achrun_bias) at 3 times its 100 nA, by the device's width. A deliberate design trial, not kept.
base: 0c1f210
config: corners/crossings.toml
bench: tail
corners: ss_0c_1v32
netlist: extracted


tail at ss_0c_1v32, extracted netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 0.82455 | LSB | ss_0c_1v32 sample 10 | -0.62521 | 0.82455 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -1.0496 | LSB | ss_0c_1v32 sample 7 | -1.0496 | -0.1141 | missed on the schematic |
tail ss_0c_1v32 mismatch: run_a=0.34102..0.34634(sigma 0.00124), run_b=0.3058..0.31105(sigma 0.00128), lsb_mv=2.2009..2.2448(sigma 0.0161), base=0.35091..0.35514(sigma 0.000996), at_10us=0.35098..0.35576(sigma 0.00117), at_20us=0.3486..0.35387(sigma 0.00123), tail_10us_lsb=-0.62521..0.82455(sigma 0.347), tail_20us_lsb=-1.0496..-0.1141(sigma 0.197)

