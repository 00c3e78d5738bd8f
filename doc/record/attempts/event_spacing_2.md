# Attempt event_spacing_2: written by corners/record_attempt.sh on commit e355cc5

Attempt 2 at the tail 10 us after 16 fC over mismatch (event_spacing_mismatch): the common-gate fold
as now, with the reset's tail, its replica tail and their diode drawn from a 4u/32u unit instead
of 1u/128u (the same W/L as the first channel's 1u/8u, four times its width). Run on the schematic
core, because the drawn feedback has the 1u/128u unit. A deliberate design trial, not kept.
base: 0c1f210
config: signoff/achrun.toml
bench: tail
corners: ss_0c,ss_70c
netlist: schematic


tail at ss_0c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | -0.67232 | LSB | ss_0c sample 19 | -0.67232 | 0.483 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -0.84532 | LSB | ss_0c sample 2 | -0.84532 | -0.03941 | missed on the schematic |
tail ss_0c mismatch: run_a=0.34252..0.34714(sigma 0.00116), run_b=0.30698..0.31174(sigma 0.00117), lsb_mv=2.2012..2.2615(sigma 0.0147), base=0.35125..0.35605(sigma 0.00111), at_10us=0.35183..0.35661(sigma 0.00135), at_20us=0.35088..0.35548(sigma 0.00117), tail_10us_lsb=-0.67232..0.483(sigma 0.359), tail_20us_lsb=-0.84532..-0.03941(sigma 0.183)

tail at ss_70c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 0.57275 | LSB | ss_70c sample 11 | -0.45528 | 0.57275 | missed on the schematic |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -1.0169 | LSB | ss_70c sample 2 | -1.0169 | -0.20518 | missed on the schematic |
tail ss_70c mismatch: run_a=0.34168..0.3469(sigma 0.00122), run_b=0.30617..0.31144(sigma 0.00123), lsb_mv=2.2052..2.2545(sigma 0.012), base=0.35091..0.35577(sigma 0.00115), at_10us=0.35196..0.35695(sigma 0.00123), at_20us=0.35002..0.35523(sigma 0.00122), tail_10us_lsb=-0.45528..0.57275(sigma 0.245), tail_20us_lsb=-1.0169..-0.20518(sigma 0.173)

