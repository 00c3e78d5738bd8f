# Attempt rundown_margin_2: written by corners/record_attempt.sh on commit a2cdd93

Attempt 2 at the run-down stack's headroom (rundown_margin): every run-down unit four times wider
(8u/25u) and every cascode twice as wide (12u/4u) in the sink, the reference and the pedestal
copy, so that their Vdsat falls towards weak inversion and the ratios stay. xrcas is 10 um, the
best of 10, 15, 20, 35 and 50 um with these sizes. A deliberate design trial, not kept.
base: a2cdd93
config: signoff/achrun.toml
bench: rundown_margin
corners: tt,ss_0c,ss_70c,ff_70c
netlist: schematic


rundown_margin at tt, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds above Vdsat over the run-down sink and the reference's stacks, hold node at 0.30 V | at least 20 | -52.983 | mV | tt | -52.983 | -52.983 | missed on the schematic |
rundown_margin tt: sink_margin_mv=-50.79, sink_cascode_margin_mv=114.69, ref_margin_mv=-52.983, ref_cascode_margin_mv=15.915, ped_margin_mv=-46.873, ped_cascode_margin_mv=317.82, rundown_margin_mv=-52.983, xpo_vsd_below_diode_mv=-152.64, sink_current_na=403.25

rundown_margin at ss_0c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds above Vdsat over the run-down sink and the reference's stacks, hold node at 0.30 V | at least 20 | -54.796 | mV | ss_0c | -54.796 | -54.796 | missed on the schematic |
rundown_margin ss_0c: sink_margin_mv=-53.666, sink_cascode_margin_mv=135.54, ref_margin_mv=-54.796, ref_cascode_margin_mv=80.072, ped_margin_mv=-52.812, ped_cascode_margin_mv=179.25, rundown_margin_mv=-54.796, xpo_vsd_below_diode_mv=14.409, sink_current_na=401.85

rundown_margin at ss_70c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds above Vdsat over the run-down sink and the reference's stacks, hold node at 0.30 V | at least 20 | -65.819 | mV | ss_70c | -65.819 | -65.819 | missed on the schematic |
rundown_margin ss_70c: sink_margin_mv=-63.236, sink_cascode_margin_mv=93.527, ref_margin_mv=-65.819, ref_cascode_margin_mv=-4.7739, ped_margin_mv=-62.355, ped_cascode_margin_mv=130.98, rundown_margin_mv=-65.819, xpo_vsd_below_diode_mv=22.337, sink_current_na=404.29

rundown_margin at ff_70c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds above Vdsat over the run-down sink and the reference's stacks, hold node at 0.30 V | at least 20 | -63.081 | mV | ff_70c | -63.081 | -63.081 | missed on the schematic |
rundown_margin ff_70c: sink_margin_mv=-51.144, sink_cascode_margin_mv=84.437, ref_margin_mv=-58.562, ref_cascode_margin_mv=-63.081, ped_margin_mv=-44.084, ped_cascode_margin_mv=452.83, rundown_margin_mv=-63.081, xpo_vsd_below_diode_mv=-324.61, sink_current_na=410.5

