# Attempt event_spacing_3: written by corners/record_attempt.sh on commit e355cc5

Attempt 3 at the tail 10 us after 16 fC over mismatch (event_spacing_mismatch): the present
replica (six times, common-gate fold, 1u/128u tail units, larger Krummenacher pair and leakage
sources) with C1 and R1 as they were tuned on the schematic core (commit 4b1025d), before the
retune on the extracted core. Run on the schematic core. The present design's own figure on the
extracted core is CI's. A deliberate design trial.
base: 0c1f210
config: signoff/achrun.toml
bench: tail
corners: ss_0c,ss_70c
netlist: schematic


tail at ss_0c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 1.0247 | LSB | ss_0c sample 7 | -0.30889 | 1.0247 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -0.42141 | LSB | ss_0c sample 2 | -0.42141 | 0.32919 | met on the schematic |
tail ss_0c mismatch: run_a=0.34343..0.34795(sigma 0.00115), run_b=0.3079..0.31255(sigma 0.00116), lsb_mv=2.2013..2.2616(sigma 0.0147), base=0.35125..0.35606(sigma 0.00111), at_10us=0.35298..0.35766(sigma 0.00136), at_20us=0.35181..0.35629(sigma 0.00116), tail_10us_lsb=-0.30889..1.0247(sigma 0.386), tail_20us_lsb=-0.42141..0.32919(sigma 0.2)

tail at ss_70c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 1.1623 | LSB | ss_70c sample 10 | 0.17051 | 1.1623 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -0.32442 | LSB | ss_70c sample 2 | -0.32442 | 0.30109 | met on the schematic |
tail ss_70c mismatch: run_a=0.34309..0.34803(sigma 0.00115), run_b=0.30757..0.31257(sigma 0.00116), lsb_mv=2.2054..2.2547(sigma 0.012), base=0.35095..0.35582(sigma 0.00115), at_10us=0.35353..0.3582(sigma 0.00127), at_20us=0.35144..0.35636(sigma 0.00115), tail_10us_lsb=0.17051..1.1623(sigma 0.291), tail_20us_lsb=-0.32442..0.30109(sigma 0.14)

