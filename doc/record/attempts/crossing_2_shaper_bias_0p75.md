# Attempt crossing_2_shaper_bias_0p75: written by corners/record_attempt.sh on commit e355cc5

Attempt 2 at the tail 20 us after 16 fC at ss, 1.32 V, 0 C: the shaper's bias current (ib_shp, xp4 in
achrun_bias) at 0.75 times its 2 uA, 3 units instead of 4. A deliberate design trial, not kept.
base: 0c1f210
config: corners/crossings.toml
bench: tail
corners: ss_0c_1v32
netlist: extracted


tail at ss_0c_1v32, extracted netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 0.78165 | LSB | ss_0c_1v32 sample 9 | -0.62241 | 0.78165 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -0.5809 | LSB | ss_0c_1v32 sample 17 | -0.5809 | 0.084974 | missed on the schematic |
tail ss_0c_1v32 mismatch: run_a=0.34326..0.3474(sigma 0.000934), run_b=0.30804..0.31197(sigma 0.000985), lsb_mv=2.2012..2.2448(sigma 0.0161), base=0.35126..0.35555(sigma 0.000968), at_10us=0.35212..0.3556(sigma 0.000839), at_20us=0.35086..0.35497(sigma 0.000917), tail_10us_lsb=-0.62241..0.78165(sigma 0.341), tail_20us_lsb=-0.5809..0.084974(sigma 0.181)

