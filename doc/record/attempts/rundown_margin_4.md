# Attempt rundown_margin_4: written by corners/record_attempt.sh on commit 2006c32

Attempt 4 at the run-down stack's headroom (rundown_margin): weak-inversion units of 22.4u/14u
with the tail of the sink held at vth/2 by a PMOS-pair amplifier on its cascode gate, and the
reference's tail held at the same level by a second one. vth/2 comes from a divider on the vth
pin. The reference keeps attempt 3's follower from ref_top to the mirror gate, bootstrapped by a
1.5 pF capacitor from ref_top to vbn_rd, and the pedestal copy is one unit with a 1:5 PMOS mirror,
which pays for the new branches. The bench reads the reference cascodes' Vds from ref_top, where
they now drain, and the pedestal copy's single unit and cascode. A deliberate design trial, kept
because it meets the row without the output slope, mismatch, supply current or settling that
attempt 3 cost.
base: a2cdd93
config: signoff/achrun.toml
bench: rundown_margin
corners: tt,ss_0c,ss_70c,ff_70c
netlist: schematic


rundown_margin at tt, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds above Vdsat over the run-down sink and the reference's stacks, hold node at 0.30 V | at least 20 | 37.592 | mV | tt | 37.592 | 37.592 | met on the schematic |
rundown_margin tt: sink_margin_mv=37.592, sink_cascode_margin_mv=38.794, ref_margin_mv=37.716, ref_cascode_margin_mv=241.09, ped_margin_mv=41.887, ped_cascode_margin_mv=451.92, rundown_margin_mv=37.592, xpo_vsd_below_diode_mv=-363.77, sink_current_na=397.9

rundown_margin at ss_0c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds above Vdsat over the run-down sink and the reference's stacks, hold node at 0.30 V | at least 20 | 46.079 | mV | ss_0c | 46.079 | 46.079 | met on the schematic |
rundown_margin ss_0c: sink_margin_mv=46.935, sink_cascode_margin_mv=47.491, ref_margin_mv=47.092, ref_cascode_margin_mv=340.4, ped_margin_mv=46.079, ped_cascode_margin_mv=290.21, rundown_margin_mv=46.079, xpo_vsd_below_diode_mv=-183.22, sink_current_na=397.55

rundown_margin at ss_70c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds above Vdsat over the run-down sink and the reference's stacks, hold node at 0.30 V | at least 20 | 22.589 | mV | ss_70c | 22.589 | 22.589 | met on the schematic |
rundown_margin ss_70c: sink_margin_mv=22.613, sink_cascode_margin_mv=22.589, ref_margin_mv=22.772, ref_cascode_margin_mv=231.54, ped_margin_mv=24.127, ped_cascode_margin_mv=287.25, rundown_margin_mv=22.589, xpo_vsd_below_diode_mv=-205.89, sink_current_na=397.89

rundown_margin at ff_70c, schematic netlist

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds above Vdsat over the run-down sink and the reference's stacks, hold node at 0.30 V | at least 20 | 22.716 | mV | ff_70c | 22.716 | 22.716 | met on the schematic |
rundown_margin ff_70c: sink_margin_mv=22.716, sink_cascode_margin_mv=24.133, ref_margin_mv=22.76, ref_cascode_margin_mv=84.188, ped_margin_mv=33.742, ped_cascode_margin_mv=618.45, rundown_margin_mv=22.716, xpo_vsd_below_diode_mv=-556.01, sink_current_na=398.22

