# Attempt crossing_1_reset_bias_1p50: written by corners/record_attempt.sh on commit e355cc5

Attempt 1 at the tail 20 us after 16 fC at ss, 1.32 V, 0 C: the reset's bias current (ib_fb, xp6 in
achrun_bias) at 1.5 times its 100 nA, by the device's width. A deliberate design trial, not kept.
base: 0c1f210
config: corners/crossings.toml
bench: tail
corners: ss_0c_1v32
netlist: extracted


tail at ss_0c_1v32, extracted netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 0.81339 | LSB | ss_0c_1v32 sample 9 | -0.59752 | 0.81339 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -0.6108 | LSB | ss_0c_1v32 sample 17 | -0.6108 | 0.15452 | missed on the schematic |
tail ss_0c_1v32 mismatch: run_a=0.34258..0.34708(sigma 0.00105), run_b=0.30736..0.31165(sigma 0.00109), lsb_mv=2.2012..2.2448(sigma 0.0161), base=0.35114..0.35531(sigma 0.000955), at_10us=0.35183..0.35561(sigma 0.000899), at_20us=0.35018..0.35466(sigma 0.00103), tail_10us_lsb=-0.59752..0.81339(sigma 0.359), tail_20us_lsb=-0.6108..0.15452(sigma 0.177)

