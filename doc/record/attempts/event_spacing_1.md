# Attempt event_spacing_1: written by corners/record_attempt.sh on commit e355cc5

Attempt 1 at the tail 10 us after 16 fC over mismatch (event_spacing_mismatch): the first channel's
pole-zero replica, twelve times the reset current, with a PMOS mirror into pz and tail units of
1u/8u (commit c9208bb), with C1 of 3.46 pF and R1 of 250 kohm as then. Run on the schematic core,
because the drawn feedback is the later design. A deliberate design trial, not kept.
base: 0c1f210
config: signoff/achrun.toml
bench: tail
corners: ss_0c,ss_70c
netlist: schematic


tail at ss_0c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 4.7198 | LSB | ss_0c sample 13 | -2.3914 | 4.7198 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | 3.2555 | LSB | ss_0c sample 13 | -2.4642 | 3.2555 | missed on the schematic |
tail ss_0c mismatch: run_a=0.3413..0.35193(sigma 0.0026), run_b=0.30583..0.3162(sigma 0.00263), lsb_mv=2.1987..2.2521(sigma 0.0139), base=0.35189..0.35595(sigma 0.00114), at_10us=0.34979..0.36365(sigma 0.00329), at_20us=0.34963..0.36038(sigma 0.00261), tail_10us_lsb=-2.3914..4.7198(sigma 1.52), tail_20us_lsb=-2.4642..3.2555(sigma 1.19)

tail at ss_70c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 4.2442 | LSB | ss_70c sample 13 | -2.4611 | 4.2442 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | 2.2948 | LSB | ss_70c sample 13 | -2.2744 | 2.2948 | missed on the schematic |
tail ss_70c mismatch: run_a=0.34185..0.34999(sigma 0.00207), run_b=0.30634..0.31428(sigma 0.00209), lsb_mv=2.203..2.2461(sigma 0.0116), base=0.35197..0.35606(sigma 0.00112), at_10us=0.34975..0.36276(sigma 0.00303), at_20us=0.35016..0.35841(sigma 0.00208), tail_10us_lsb=-2.4611..4.2442(sigma 1.4), tail_20us_lsb=-2.2744..2.2948(sigma 0.933)

