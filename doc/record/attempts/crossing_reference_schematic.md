# Attempt crossing_reference_schematic: written by corners/record_attempt.sh on commit e355cc5

Reference for attempt 3 at the tail 20 us after 16 fC at ss, 1.32 V, 0 C: the base unchanged, on the
schematic core. It carries no change and is not an attempt.
base: 0c1f210
config: corners/crossings.toml
bench: tail
corners: ss_0c_1v32

tail at ss_0c_1v32, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | -1.2735 | LSB | ss_0c_1v32 sample 19 | -1.2735 | 0.10475 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -0.94536 | LSB | ss_0c_1v32 sample 6 | -0.94536 | -0.23134 | missed on the schematic |
tail ss_0c_1v32 mismatch: run_a=0.34337..0.34787(sigma 0.00115), run_b=0.30791..0.31254(sigma 0.00116), lsb_mv=2.1966..2.2568(sigma 0.0147), base=0.3515..0.35619(sigma 0.00109), at_10us=0.35079..0.35568(sigma 0.00136), at_20us=0.35081..0.35523(sigma 0.00115), tail_10us_lsb=-1.2735..0.10475(sigma 0.405), tail_20us_lsb=-0.94536..-0.23134(sigma 0.198)

