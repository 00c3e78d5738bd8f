# Attempt crossing_1_reset_bias_2p00: written by corners/record_attempt.sh on commit e355cc5

Attempt 1 at the tail 20 us after 16 fC at ss, 1.32 V, 0 C: the reset's bias current (ib_fb, xp6 in
achrun_bias) at 2 times its 100 nA, by the device's width. A deliberate design trial, not kept.
base: 0c1f210
config: corners/crossings.toml
bench: tail
corners: ss_0c_1v32
netlist: extracted


tail at ss_0c_1v32, extracted netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 0.78423 | LSB | ss_0c_1v32 sample 9 | -0.52571 | 0.78423 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -0.68067 | LSB | ss_0c_1v32 sample 7 | -0.68067 | 0.11167 | missed on the schematic |
tail ss_0c_1v32 mismatch: run_a=0.34196..0.34678(sigma 0.00115), run_b=0.30674..0.31149(sigma 0.00118), lsb_mv=2.2011..2.2448(sigma 0.0161), base=0.35105..0.35524(sigma 0.000969), at_10us=0.35176..0.35583(sigma 0.000988), at_20us=0.34955..0.35436(sigma 0.00113), tail_10us_lsb=-0.52571..0.78423(sigma 0.355), tail_20us_lsb=-0.68067..0.11167(sigma 0.187)

