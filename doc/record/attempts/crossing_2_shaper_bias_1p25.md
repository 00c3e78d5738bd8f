# Attempt crossing_2_shaper_bias_1p25: written by corners/record_attempt.sh on commit e355cc5

Attempt 2 at the tail 20 us after 16 fC at ss, 1.32 V, 0 C: the shaper's bias current (ib_shp, xp4 in
achrun_bias) at 1.25 times its 2 uA, 5 units instead of 4. A deliberate design trial, not kept.
base: 0c1f210
config: corners/crossings.toml
bench: tail
corners: ss_0c_1v32
netlist: extracted


tail at ss_0c_1v32, extracted netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | -0.70571 | LSB | ss_0c_1v32 sample 5 | -0.70571 | 0.69064 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -0.6108 | LSB | ss_0c_1v32 sample 17 | -0.6108 | 0.047602 | missed on the schematic |
tail ss_0c_1v32 mismatch: run_a=0.3431..0.34693(sigma 0.000889), run_b=0.30788..0.3115(sigma 0.000943), lsb_mv=2.2012..2.2448(sigma 0.0161), base=0.3512..0.35524(sigma 0.00092), at_10us=0.35175..0.35501(sigma 0.0008), at_20us=0.3507..0.3545(sigma 0.000872), tail_10us_lsb=-0.70571..0.69064(sigma 0.337), tail_20us_lsb=-0.6108..0.047602(sigma 0.177)

