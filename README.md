# achrun

achrun is one readout channel for a silicon-strip beam-profile monitor in proton-therapy
dosimetry. It takes the charge of one n-in-p strip of 10 pF and gives an 8-bit Wilkinson code,
with 16 fC full scale and a noise target under 900 electrons, on IHP SG13G2 at 1.2 V, without
trim. It follows the ASTRA strip channel, moved to 1.2 V low-voltage devices, cap_cmim and rppd.

```
 strip (bench)   achrun_csa + achrun_feedback     achrun_shaper              achrun_sh        achrun_comp
 10 pF, 0.2 nA --in-[PMOS folded cascode]-csa_out-[C1 | R1 || amp, R2 C2, R3]-sh_out-[CMOS sw]-hold-[+    ]--cmp--+
                     |  Cf 250 fF, Krummenacher |  pz <- 9.3x reset replica        track    |  4 pF vth-[-    ]       |
                     +--------------------------+  vref buffer, baseline holder             |                         |
                                                                      achrun_rundown --400 nA sink (rd_en)            |
 iref 1 uA (bench) -- achrun_ref --> sink biases, vref_sh = vth + 1 uA x 50 kohm                                      |
 achrun_bias (beta multiplier, start-up) --> ib_csa, ib_fb, ib_shp, ib_cmp, vref_csa                                 |
 clk 40 MHz, trig, rst_n (bench) --> achrun_ctrl (SystemVerilog, sg13g2_stdcell) <-----------------------------------+
                                     track, rd_en, holder_en --> analog   code[7:0], ovf, done --> out
```

A charge makes the CSA output step up by Q/Cf. The shaper turns the step into a pulse that
peaks about 1.0 us later at the hold node, the logic holds it 39 to 40 clocks after the trigger,
and a 400 nA sink runs the 4 pF hold capacitor down while an 8-bit counter runs, until the
comparator sees the threshold vth. The baseline sits 50 mV above vth, so 0 fC reads 20 to
28 codes over the corners. Events must be at least 20 us apart, after an over-range event too,
and full-scale events every 20 us with the strip's leakage keep their code. The CSA, its feedback
and the shaper are drawn in Magic, and every bench of the channel simulates their extraction.
doc/datasheet.rst gives the pins, conditions and figures, doc/design_note.rst explains the
design, doc/design_review.rst the reviews, doc/corners.rst the crossings and the long recorded
runs, and doc/failures.rst the design failures met so far.

## Results

The tables are spec/table.md of the two whole `signoff run`s that .ci/run made on a clean clone
of commit 85be796 (build/signoff/achrun_core and build/signoff/achrun), with a column for the
netlist added by doc/results_table.py. The commits after it change only documents and the
wording of signoff/pending, and name that run. The drawn CSA, feedback and shaper are simulated
from their reduced extraction in every bench that holds them; the other blocks are schematics
with estimated wire loads. Model rows are figures of the Python error model, whose block runs
use the extracted core. signoff's status column reads "on the schematic" for every analog row of
the channel's configuration, while the same run's notes list only the undrawn blocks as
simulated from SPICE. Three rows are missed, and all three are listed in signoff/pending, so the
channel's run ends SIGNOFF OPEN. The tail 10 us after a full-scale event over mismatch is out of
reach after three recorded attempts. The tail 20 us after it, the stated minimum spacing, reads
-0.55 LSB in one of 40 mismatch samples at ss_0c, and no change to the design has been tried for
it yet. The quieter front end's ENC, whose aim is 550 e, is 560 e at ss_70c and 576 e at ff_70c,
while the specification's 900 e and its 700 e stretch goal hold at every corner. The drawn
core's own run (drc, lvs, its peaking row and its planted layout fault) ends SIGNOFF PASS. All
four planted faults were caught. signoff/pending also lists the channel's power, 188.8 uW at tt
against the aim of the 177.7 uW it took before the front end was made quieter (the
specification's 240 uW holds), and three misses at crossings outside CI's corners: the ENC at
two of them, 593 and 554 e, and the 20 us tail in one sample of 20 at ss, 1.32 V, 0 C, -0.54 LSB.
doc/datasheet.rst gives the same figures with the model's parameters, power by block, noise by
block and strip capacitance, recovery and plots.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Code span for 16 fC above the 0 fC code, typical corner | at least 150, at most 210 | 172 | codes | tt | 172 | 172 | met on the schematic | extracted core |
| Smallest code step between successive charges of 0, 2, 4, 8 and 16 fC | at least 1 | 20 | codes | ff_70c | 20 | 21 | met on the schematic | extracted core |
| Code for 0 fC | at least 4, at most 40 | 28 | codes | ss_0c | 20 | 28 | met on the schematic | extracted core |
| Code span for 16 fC above the 0 fC code | at least 150, at most 210 | 165 | codes | ff_70c | 165 | 172 | met on the schematic | extracted core |
| Overflow flag after converting 16 fC | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted core |
| Shaper peaking time with a 10 pF strip | at least 0.7, at most 1.3 | 1.2006 | us | ss_70c | 0.82417 | 1.2006 | met on the schematic | extracted core |
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage | at most 900 | 576.22 | e | ff_70c | 491.57 | 576.22 | met on the schematic | extracted core |
| Equivalent noise charge, stretch goal | at most 700 | 576.22 | e | ff_70c | 491.57 | 576.22 | met on the schematic (stretch) | extracted core |
| Pedestal sigma from the DC trip point of shaper and comparator, scaled by the run-down slope | at most 2 | 0.87659 | LSB | ss_70c, sigma of 20 samples | 0.85054 | 0.87659 | met on the schematic | extracted core |
| Code for 8 fC in every mismatch sample | at least 1 | 110 | codes | ss_70c sample 8 | 110 | 115 | met on the schematic | extracted core |
| Overflow flag for 8 fC in every mismatch sample | at most 0 | 0 |  | ss_0c sample 1 | 0 | 0 | met on the schematic | extracted core |
| Hold capacitor droop over the 6.4 us conversion | at most 0.5 | 0.042771 | LSB | ff_70c | 0.042771 | 0.042771 | met on the schematic | schematic |
| CSA loop phase margin with 2 pF and 20 pF strips | at least 55 | 81.865 | deg | tt cdet=2p | 81.865 | 106.65 | met on the schematic | extracted core |
| Shaper amplifier loop phase margin in its CR-RC feedback | at least 55 | 62.555 | deg | ff_70c | 62.555 | 66.883 | met on the schematic | extracted core |
| Bias start-up time after a fast and a slow supply ramp | at most 20 | 7.9709 | us | ss_70c tramp=1e-06 | 0 | 7.9709 | met on the schematic | schematic |
| Channel power over a 16 fC conversion cycle, logic included | at most 240 | 188.76 | uW | tt | 188.76 | 188.76 | met on the schematic | extracted core |
| Model against transistors, code for 8 fC | at most 3 | 1 | LSB | ss_0c | 0 | 1 | met on the schematic | model and extracted core |
| Model integral nonlinearity over 0 to 16 fC, stretch goal | at most 0.5 | 0.26045 | LSB | ss_70c | 0.13779 | 0.26045 | met on the schematic (stretch) | model |
| Failed checks of the self-checking logic testbench | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and gates, Icarus |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | gates, Icarus |
| Violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met | OpenROAD |
| Worst setup or hold slack at the slow corner with a 5% derate | at least 0 | 0.3891 | ns | tt | 0.3891 | 0.3891 | met | OpenROAD |
| Worst setup or hold slack at the fast corner with a 5% derate | at least 0 | 0.1293 | ns | tt | 0.1293 | 0.1293 | met | OpenROAD |
| Movement of vref_sh while the shaper forms a 16 fC pulse, after its first 300 ns | at most 0.1 | 0.0030401 | mV | ss_0c | 0.0018415 | 0.0030401 | met on the schematic | extracted core |
| Tail of a 16 fC event at the next event's hold instant, 10 us later | at least -0.5, at most 0.5 | 0.20248 | LSB | tt | 0.20248 | 0.20248 | met on the schematic | extracted core |
| Vds of the CSA's NMOS cascode above its Vdsat | at least 0 | 83.651 | mV | tt | 83.651 | 138.07 | met on the schematic | extracted core |
| CSA loop gain at 1 MHz with 2 pF and 20 pF strips | at least 6 | 6.2331 | dB | ff_70c cdet=20p | 6.2331 | 18.179 | met on the schematic | extracted core |
| Held amplitude for 8 fC against the line from 0 to 16 fC | at least -0.5, at most 0.5 | -0.29599 | LSB | ss_0c | -0.29599 | -0.13603 | met on the schematic | extracted core |
| Tail of a 16 fC event at the hold instant of an event 10 us later, front end, over mismatch | at least -0.5, at most 0.5 | 0.98929 | LSB | ss_0c sample 10 | -0.61121 | 0.98929 | missed on the schematic | extracted core |
| Tail of a 16 fC event at the hold instant of an event 20 us later, the stated minimum spacing, over mismatch | at least -0.5, at most 0.5 | -0.55129 | LSB | ss_0c sample 13 | -0.55129 | 0.42789 | missed on the schematic | extracted core |
| Equivalent noise charge from .noise, 10 pF strip with 0.2 nA leakage, the quieter front end | at most 550 | 576.22 | e | ff_70c | 491.57 | 576.22 | missed on the schematic | extracted core |
| Held value of the 41st of 16 fC events 20 us apart with the strip's leakage, against the first, front end | at least -0.5, at most 0.5 | 0.25947 | LSB | ss_70c | 0.18475 | 0.25947 | met on the schematic | extracted core |
| Shaper output at the hold instant of an event 20 us after 100 fC, front end | at least -0.5, at most 0.5 | -0.36894 | LSB | ss_0c | -0.36894 | 0.033609 | met on the schematic | extracted core |
| The model's code span for 16 fC above its 0 fC code | at least 150, at most 210 | 166 | codes | ff_70c | 166 | 173 | met on the schematic | model |
| The model's overflow flag for 16 fC | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | model |
| Model against transistors, hold node as the sink starts for 8 fC | at least -0.5, at most 0.5 | -0.20739 | LSB | ss_70c | -0.20739 | -0.097186 | met on the schematic | model and extracted core |
| Model against transistors, hold node as the comparator falls after 8 fC | at least -0.3, at most 0.3 | -0.075931 | LSB | ss_0c | -0.075931 | -0.070774 | met on the schematic | model and extracted core |
| Model against transistors, count from the sink's start to the comparator's fall for 8 fC | at least -1, at most 1 | -0.41031 | LSB | ss_70c | -0.41031 | -0.2743 | met on the schematic | model and extracted core |
| Least Vds above Vdsat over the run-down sink and the reference's stacks, hold node at 0.30 V | at least 20 | 22.589 | mV | ss_70c | 22.589 | 46.079 | met on the schematic | schematic |

The drawn core on its own (signoff/achrun_core.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shaper peaking time with a 10 pF strip, drawn CSA, feedback and shaper | at least 0.7, at most 1.3 | 1.2006 | us | ss_70c | 0.82417 | 1.2006 | met |

Areas (CELL.area_um2 of the drawn core's run, and the logic_flow bench of the channel's run):

| block | area | size |
|---|---|---|
| achrun_csa | 25516 um^2 | 171 x 149 um |
| achrun_feedback | 27798 um^2 | 144 x 192 um |
| achrun_shaper | 51888 um^2 | 212 x 245 um |
| achrun_ctrl, placed and routed | 14094 um^2 die, 6592 um^2 core, 2673 um^2 of cells | |

On 8 cores here, with nothing else running, that CI run took 24.5 minutes of wall time and 85.8
minutes of CPU (5095 s user, 55 s system), within the aim of about 30 minutes and under 200 on a
slower machine. The channel's spec check took 1253 s and its planted faults 191 s; the drawn
core's run, beside it, took under 2 minutes. The single run that sets the wall time is the power
bench (the logic as kit transistors, 15 minutes of one core), which signoff starts 5.7 minutes
into the spec check, after the runs of the rows before it. The runs' shares of the channel's
spec check (their summed wall times, 78 minutes): transfer 22 minutes (four corners), convert8
15.5 (20 samples), power 15, model 6.3, pedestal 4.5 (40 samples), tail 4.1 (40 samples), train
2.8, peaking 2.2, spacing 1.9, logic_flow 1.2, the rest under 1 each. The run before it here, of
commit 6d220c9, took 27.6 minutes, and one of commit a1b6bd5 31.6; one of commit bc2cb19 had
taken 54.4 minutes on another machine of 8 cores, where one transfer run took about 14 minutes.
The machine and its load set the difference, and a slower one will take longer.

## Use

The project needs ngspice 45, Icarus Verilog 13, Yosys, Magic, OpenROAD with the flow scripts in
$FLOW_HOME, KLayout's Python module, NumPy, the IHP SG13G2 kit in $PDK_ROOT and `signoff`, the
project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything failing is on signoff/pending. `make plots` also needs
matplotlib (pip).

```
make main    # builds the logic and the drawn core, then converts 0, 2, 4, 8 and 16 fC at tt
make test    # the tests that CI runs
```

`make` builds the control netlist (build/ctrl) from rtl/achrun_ctrl.sv, the core's GDS
(build/gds) from the scripts in layout/, and the reduced extraction that the benches simulate
(build/reduced). One bench at one corner runs with `signoff sim signoff/achrun.toml BENCH
--corner tt`; the error model is the bench `model`, and the logic's are `logic_bench`,
`logic_reset` and `logic_flow`. CI runs .ci/run. Longer runs are make targets whose results are
recorded in doc/record: `make -j8 crossings`, `make pedestal-200`, `make -j4 overrange`,
`make -j4 recovery`, `make enc-cdet` (ENC against the strip's capacitance), and `make -j8
plots`, which writes the datasheet's plots and its runs of the model, the ENC by block, the
block power and the code against vth's return. corners/tables.py writes doc/corners.rst's
tables from those records, and doc/results_table.py the table above from CI's run.

| folder | contents |
|---|---|
| cells/ | SPICE leaf blocks and the channel |
| layout/ | Magic scripts of the core, the EXTBlock and extraction steps, the layout plot |
| rtl/, flow/ | conversion control, its synthesis and netlist writers, and the OpenROAD flow script |
| bench/ | ngspice decks, the strip model and the charge pulse, and the logic's testbench and reset test (bench/logic) |
| model/ | the error model, its measurements, its bench and decks, and the datasheet plots |
| signoff/ | configurations of the channel and the drawn core, the locked limits and the open items |
| corners/ | configurations of the recorded runs outside CI |
| tests/ | tests of the strip model, the decks' charge sources, the netlist writer, the extraction step and the measurements, the planted faults |
| doc/ | datasheet, design note, design review, corners, failures, records |
