# Attempt crossing_3_replica_pair: written by corners/record_attempt.sh on commit e355cc5

Attempt 3 at the tail 20 us after 16 fC at ss, 1.32 V, 0 C: the replica pair xmr1 and xmr2 at four
times the area and the same W/L (0.6u/20u units). The feedback's layout is not redrawn, so the run
is on the schematic core; doc/record/attempts/crossing_reference_schematic.md is the schematic
core without the change. A deliberate design trial, not kept.
base: 0c1f210
config: corners/crossings.toml
bench: tail
corners: ss_0c_1v32
netlist: schematic


tail at ss_0c_1v32, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | -1.0786 | LSB | ss_0c_1v32 sample 1 | -1.0786 | 0.057391 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -0.95147 | LSB | ss_0c_1v32 sample 2 | -0.95147 | -0.2288 | missed on the schematic |
tail ss_0c_1v32 mismatch: run_a=0.34335..0.34787(sigma 0.00114), run_b=0.30789..0.31254(sigma 0.00114), lsb_mv=2.1966..2.2568(sigma 0.0147), base=0.35149..0.3562(sigma 0.00109), at_10us=0.35108..0.3557(sigma 0.00125), at_20us=0.3508..0.35523(sigma 0.00114), tail_10us_lsb=-1.0786..0.057391(sigma 0.327), tail_20us_lsb=-0.95147..-0.2288(sigma 0.177)

