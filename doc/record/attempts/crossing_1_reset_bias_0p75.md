# Attempt crossing_1_reset_bias_0p75: written by corners/record_attempt.sh on commit e355cc5

Attempt 1 at the tail 20 us after 16 fC at ss, 1.32 V, 0 C: the reset's bias current (ib_fb, xp6 in
achrun_bias) at 0.75 times its 100 nA, by the device's width. A deliberate design trial, not kept.
base: 0c1f210
config: corners/crossings.toml
bench: tail
corners: ss_0c_1v32
netlist: extracted


tail at ss_0c_1v32, extracted netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | -0.64378 | LSB | ss_0c_1v32 sample 5 | -0.64378 | 0.6361 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -0.64246 | LSB | ss_0c_1v32 sample 5 | -0.64246 | 0.090674 | missed on the schematic |
tail ss_0c_1v32 mismatch: run_a=0.34339..0.34704(sigma 0.000842), run_b=0.30817..0.31161(sigma 0.000903), lsb_mv=2.2012..2.2448(sigma 0.0161), base=0.35129..0.35543(sigma 0.000935), at_10us=0.352..0.35513(sigma 0.000779), at_20us=0.35099..0.35461(sigma 0.000824), tail_10us_lsb=-0.64378..0.6361(sigma 0.308), tail_20us_lsb=-0.64246..0.090674(sigma 0.188)

