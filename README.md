# achrun

achrun is one readout channel for a silicon-strip beam-profile monitor in proton-therapy
dosimetry. It takes the charge of one n-in-p strip of 10 pF and gives an 8-bit Wilkinson code,
with 16 fC full scale and a noise target under 900 electrons, on IHP SG13G2 at 1.2 V, without
trim. It follows the ASTRA strip channel, moved to 1.2 V low-voltage devices, cap_cmim and rppd.

```
 strip (bench)   achrun_csa + achrun_feedback     achrun_shaper              achrun_sh        achrun_comp
 10 pF, 0.2 nA --in-[PMOS folded cascode]-csa_out-[C1 | R1 || amp, R2 C2, R3]-sh_out-[CMOS sw]-hold-[+    ]--cmp--+
                     |  Cf 250 fF, Krummenacher |  pz <- 12x reset replica         track    |  4 pF vth-[-    ]       |
                     +--------------------------+  vref buffer, baseline holder             |                         |
                                                                      achrun_rundown --400 nA sink (rd_en)            |
 iref 1 uA (bench) -- achrun_ref --> sink biases, vref_sh = vth + 1 uA x 50 kohm                                      |
 achrun_bias (beta multiplier, start-up) --> ib_csa, ib_fb, ib_shp, ib_cmp, vref_csa                                 |
 clk 40 MHz, trig, rst_n (bench) --> achrun_ctrl (SystemVerilog, sg13g2_stdcell) <-----------------------------------+
                                     track, rd_en --> analog     code[7:0], ovf, done --> out
```

A charge makes the CSA output step up by Q/Cf. The shaper turns the step into a pulse that
peaks about 1.0 us later at the hold node, the logic holds it 38 to 39 clocks after the trigger,
and a 400 nA sink runs the 4 pF hold capacitor down while an 8-bit counter runs, until the
comparator sees the threshold vth. The baseline sits 50 mV above vth, so 0 fC reads 20 to 28
codes over the corners, and 16 fC adds 170 to 182 codes. Events must be at least 10 us apart.
doc/design_note.rst explains the design, doc/design_review.rst the review of the plan and
doc/failures.rst the design failures met so far.

## Results

The table is spec/table.md (build/signoff/achrun/spec/table.md) of the whole
`signoff run signoff/achrun.toml` that .ci/run made on a clean clone of commit 5232142, which
differs from this one only in this README. Every figure comes from the schematic
netlists, SPICE cells with estimated wire loads; nothing is drawn or extracted yet. The rows not
measured have no bench yet, and they and the parts not built are listed in signoff/pending, so
the run ends SIGNOFF OPEN. The last two rows are the project's own, from its design review.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code span for 16 fC above the 0 fC code, typical corner | at least 150, at most 210 | 182 | codes | tt | 182 | 182 | met on the schematic |
| Smallest code step between successive charges of 0, 2, 4, 8 and 16 fC | at least 1 | 20 | codes | ff_70c | 20 | 22 | met on the schematic |
| Code for 0 fC | at least 4, at most 40 | 28 | codes | ss_0c | 20 | 28 | met on the schematic |
| Code span for 16 fC above the 0 fC code | at least 150, at most 210 | 170 | codes | ff_70c | 170 | 182 | met on the schematic |
| Overflow flag after converting 16 fC | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Shaper peaking time with a 10 pF strip | at least 0.7, at most 1.3 | 1.2204 | us | ss_70c | 0.82847 | 1.2204 | met on the schematic |
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage | at most 900 | 582.07 | e | ss_70c | 509.67 | 582.07 | met on the schematic |
| Equivalent noise charge, stretch goal | at most 700 | 582.07 | e | ss_70c | 509.67 | 582.07 | met on the schematic (stretch) |
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.9901 | LSB | ss_70c, sigma of 20 samples | 0.96475 | 0.9901 | met on the schematic |
| Code for 8 fC in every mismatch sample | at least 1 | 116 | codes | ss_70c sample 3 | 116 | 119 | met on the schematic |
| Overflow flag for 8 fC in every mismatch sample | at most 0 | 0 |  | ss_0c sample 1 | 0 | 0 | met on the schematic |
| Hold capacitor droop over the 6.4 us conversion | at most 0.5 | 0.042581 | LSB | ff_70c | 0.042581 | 0.042581 | met on the schematic |
| CSA loop phase margin with 2 pF and 20 pF strips | at least 55 | 83.293 | deg | ss_0c cdet=2p | 83.293 | 119.51 | met on the schematic |
| Shaper amplifier loop phase margin in its CR-RC feedback | at least 55 | 60.605 | deg | ff_70c | 60.605 | 67.051 | met on the schematic |
| Bias start-up time after a fast and a slow supply ramp | at most 20 | 7.1691 | us | ss_0c tramp=1e-06 | 0 | 7.1691 | met on the schematic |
| Channel power over a 16 fC conversion cycle, logic included | at most 240 | 190.97 | uW | tt | 190.97 | 190.97 | met on the schematic |
| Model against transistors, code for 8 fC | at most 3 |  | LSB |  |  |  | not measured |
| Model integral nonlinearity over 0 to 16 fC, stretch goal | at most 0.5 |  | LSB |  |  |  | not measured (stretch) |
| Failed checks of the self-checking logic testbench | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Movement of vref_sh while the shaper forms a 16 fC pulse, after its first 300 ns | at most 0.1 | 0.050618 | mV | ss_70c | 0.038323 | 0.050618 | met on the schematic |
| Tail of a 16 fC event at the next event's hold instant, 10 us later | at least -0.5, at most 0.5 | -0.10372 | LSB | tt | -0.10372 | -0.10372 | met on the schematic |

## Use

The project needs ngspice 45, Icarus Verilog, Yosys, the IHP SG13G2 kit in $PDK_ROOT and
`signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything failing is on signoff/pending.

```
make main    # builds the logic, then converts 0, 2, 4, 8 and 16 fC at tt and prints the codes
make test    # the tests that CI runs
```

`make` builds the control netlist (build/ctrl) from rtl/achrun_ctrl.sv. One bench at one corner
runs with `signoff sim signoff/achrun.toml BENCH --corner tt`; CI runs .ci/run.

| folder | contents |
|---|---|
| cells/ | SPICE leaf blocks and the channel |
| rtl/, flow/ | conversion control, its synthesis and its netlist writers |
| bench/ | ngspice decks and the strip model |
| signoff/ | configuration, the locked limits and the open items |
| tests/ | tests of the strip model and the netlist writer |
| doc/ | design note, design review, failures |
