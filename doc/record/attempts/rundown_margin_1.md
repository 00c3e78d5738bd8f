# Attempt rundown_margin_1: written by corners/record_attempt.sh on commit a2cdd93

Attempt 1 at the run-down stack's headroom (rundown_margin): the re-bias of the review, xrcas
between the cascode gate and the mirror gate at the length that did best. The review asked for a
longer xrcas, but 35 to 60 um only lowered the worst margin (-68 to -104 mV), so 13 um is run,
the best of lengths from 8 to 60 um. A deliberate design trial, not kept.
base: a2cdd93
config: signoff/achrun.toml
bench: rundown_margin
corners: tt,ss_0c,ss_70c,ff_70c
netlist: schematic


rundown_margin at tt, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds above Vdsat over the run-down sink and the reference's stacks, hold node at 0.30 V | at least 20 | -20.668 | mV | tt | -20.668 | -20.668 | missed on the schematic |
rundown_margin tt: sink_margin_mv=-20.648, sink_cascode_margin_mv=51.121, ref_margin_mv=-20.668, ref_cascode_margin_mv=50.362, ped_margin_mv=-15.672, ped_cascode_margin_mv=257.64, rundown_margin_mv=-20.668, xpo_vsd_below_diode_mv=-157.97, sink_current_na=398.56

rundown_margin at ss_0c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds above Vdsat over the run-down sink and the reference's stacks, hold node at 0.30 V | at least 20 | -23.511 | mV | ss_0c | -23.511 | -23.511 | missed on the schematic |
rundown_margin ss_0c: sink_margin_mv=-23.511, sink_cascode_margin_mv=73.812, ref_margin_mv=-22.54, ref_cascode_margin_mv=112.98, ped_margin_mv=-22.377, ped_cascode_margin_mv=119.65, rundown_margin_mv=-23.511, xpo_vsd_below_diode_mv=11.292, sink_current_na=397.8

rundown_margin at ss_70c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds above Vdsat over the run-down sink and the reference's stacks, hold node at 0.30 V | at least 20 | -29.588 | mV | ss_70c | -29.588 | -29.588 | missed on the schematic |
rundown_margin ss_70c: sink_margin_mv=-29.588, sink_cascode_margin_mv=21.743, ref_margin_mv=-29.183, ref_cascode_margin_mv=34.866, ped_margin_mv=-28.37, ped_cascode_margin_mv=62.325, rundown_margin_mv=-29.588, xpo_vsd_below_diode_mv=17.919, sink_current_na=398.3

rundown_margin at ff_70c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds above Vdsat over the run-down sink and the reference's stacks, hold node at 0.30 V | at least 20 | -28.738 | mV | ff_70c | -28.738 | -28.738 | missed on the schematic |
rundown_margin ff_70c: sink_margin_mv=-20.406, sink_cascode_margin_mv=17.144, ref_margin_mv=-22.582, ref_cascode_margin_mv=-28.738, ped_margin_mv=-11.461, ped_cascode_margin_mv=392.23, rundown_margin_mv=-28.738, xpo_vsd_below_diode_mv=-334.66, sink_current_na=399.33

