# Attempt rundown_margin_3: written by corners/record_attempt.sh on commit a2cdd93

Attempt 3 at the run-down stack's headroom (rundown_margin): a wide-swing bias with weak-inversion
units (12.8u/8u). The reference's cascodes drain into their own node (ref_top) and an NMOS
follower drives the mirror gate a Vgs below it. A wide device on two units, its gate 55 mV above
the mirror gate, sets a level that tracks the units' Vdsat, and a diode-connected copy of the
run-down cascode above that level gives the cascode gate. The bench reads the reference
cascodes' Vds from ref_top, where they now drain, and adds the new branch's units and wide
device to the reference's group. A deliberate design trial, kept because it meets the row.
base: a2cdd93
config: signoff/achrun.toml
bench: rundown_margin
corners: tt,ss_0c,ss_70c,ff_70c
netlist: schematic


rundown_margin at tt, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds above Vdsat over the run-down sink and the reference's stacks, hold node at 0.30 V | at least 20 | 26.105 | mV | tt | 26.105 | 26.105 | met on the schematic |
rundown_margin tt: sink_margin_mv=26.105, sink_cascode_margin_mv=52.06, ref_margin_mv=26.144, ref_cascode_margin_mv=293.07, ped_margin_mv=31.012, ped_cascode_margin_mv=259.92, rundown_margin_mv=26.105, xpo_vsd_below_diode_mv=-159.94, sink_current_na=396.3

rundown_margin at ss_0c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds above Vdsat over the run-down sink and the reference's stacks, hold node at 0.30 V | at least 20 | 27.238 | mV | ss_0c | 27.238 | 27.238 | met on the schematic |
rundown_margin ss_0c: sink_margin_mv=27.238, sink_cascode_margin_mv=69.008, ref_margin_mv=28.461, ref_cascode_margin_mv=435.94, ped_margin_mv=28.397, ped_cascode_margin_mv=116.05, rundown_margin_mv=27.238, xpo_vsd_below_diode_mv=9.5684, sink_current_na=395.18

rundown_margin at ss_70c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds above Vdsat over the run-down sink and the reference's stacks, hold node at 0.30 V | at least 20 | 23.095 | mV | ss_70c | 23.095 | 23.095 | met on the schematic |
rundown_margin ss_70c: sink_margin_mv=23.095, sink_cascode_margin_mv=24.277, ref_margin_mv=23.426, ref_cascode_margin_mv=295.8, ped_margin_mv=24.336, ped_cascode_margin_mv=66.167, rundown_margin_mv=23.095, xpo_vsd_below_diode_mv=16.098, sink_current_na=395.78

rundown_margin at ff_70c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds above Vdsat over the run-down sink and the reference's stacks, hold node at 0.30 V | at least 20 | 22.11 | mV | ff_70c | 22.11 | 22.11 | met on the schematic |
rundown_margin ff_70c: sink_margin_mv=24.666, sink_cascode_margin_mv=24.069, ref_margin_mv=22.11, ref_cascode_margin_mv=98.406, ped_margin_mv=33.304, ped_cascode_margin_mv=400.46, rundown_margin_mv=22.11, xpo_vsd_below_diode_mv=-336.45, sink_current_na=397.68

