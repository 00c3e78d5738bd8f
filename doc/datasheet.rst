achrun datasheet
================

achrun is one readout channel for a silicon-strip beam-profile monitor. It takes the charge of
one n-in-p strip of 10 pF and converts it to an 8-bit Wilkinson code, with 16 fC full scale and
no trim, on IHP SG13G2 at 1.2 V. A charge-sensitive amplifier with a continuous reset feeds a
first-order CR-RC shaper with 1 us peaking, the peak is held on 4 pF, and a 400 nA sink runs the
held value down while an 8-bit counter at 40 MHz runs, until a comparator sees the threshold.
The CSA, its feedback and the shaper are drawn in Magic, and the figures below simulate their
extraction wherever the table says "extracted core".

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - pin
     - direction
     - function
   * - vdda, vssa
     - supply
     - analog supply and ground, 1.08 to 1.32 V
   * - vddd, vssd
     - supply
     - supply and ground of the control logic, same voltage as vdda
   * - in
     - input
     - strip readout node, DC-coupled; the CSA holds it near 0.8 V and takes up to 0.2 nA of
       strip leakage
   * - iref
     - input
     - 1 uA reference current into the pin; it sets the run-down current and the pedestal
   * - vth
     - input
     - comparator threshold, 0.30 V through at most 1 kohm; the baseline sits 50 mV above it.
       Its source must return to vssa by its own line (Threshold return, below)
   * - clk
     - input
     - 40 MHz clock
   * - rst_n
     - input
     - reset, active low, asserted at any time and released on a rising edge of clk (the flow
       times its release as a synchronous input)
   * - trig
     - input
     - event trigger, rising edge with the charge's arrival, asynchronous to clk
   * - code0 to code7
     - output
     - code, least significant bit first, valid while done is high and 0 otherwise
   * - ovf
     - output
     - overflow, set with code 255 when the comparator has not fallen by the 255th count
   * - done
     - output
     - conversion finished, high from the end of the run-down until the next accepted trigger

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - quantity
     - value
     - note
   * - supply
     - 1.08 to 1.32 V
     - corners at 1.08 V (ss) and 1.32 V (ff)
   * - temperature
     - 0 to 70 C
     -
   * - strip capacitance
     - 10 pF
     - stable from 2 to 20 pF
   * - strip leakage
     - 0.2 nA
     -
   * - input charge, full scale
     - 16 fC
     - electrons from the strip (input pulled down)
   * - reference current iref
     - 1 uA
     -
   * - threshold vth
     - 0.30 V
     -
   * - clock
     - 40 MHz
     -
   * - event spacing
     - at least 20 us
     - after an over-range event too; full-scale events every 20 us with the strip's leakage
       are a sustained rate that holds

Conversion
----------

A trigger is synchronised by two flip-flops, and track falls 39 to 40 clocks after its rising
edge, depending on the trigger's phase to the clock (0.975 to 1.000 us), so the pulse is held
near its peak. Two clocks later rd_en switches the sink onto the hold capacitor. The counter
runs until the synchronised comparator falls, so the code is floor(t / T) + 2, where t is the
time from the rise of rd_en to the comparator's fall and T is 25 ns. A conversion lasts at most
about 1.05 us plus 257 clocks, 7.5 us, and a trigger during a conversion is ignored.

The logic also takes the shaper's baseline holder off from the accepted trigger for 400 clocks
(10 us), or until the conversion has ended if that is later, through an internal line
holder_en, so that a train of full-scale events keeps its baseline. Of 41 events of 16 fC 20 us
apart with the strip's leakage, the last is held 0.18 to 0.26 LSB above the first over the four
corners (train_tail, front end with the extracted core, CI's run), so full-scale events every
20 us are a sustained rate that the channel holds.

.. image:: transfer_curve.png
   :alt: Model code against charge at tt with the five codes of the transfer bench on the transistors

The model line is the error model at tt; the points are the codes of the whole channel on the
transistors with the extracted core, 24, 45, 67, 110 and 196 for 0, 2, 4, 8 and 16 fC (transfer
bench at tt). Both come from ``make plots`` on commit 6d220c9 (doc/record/plots.md).

Results
-------

The table is spec/table.md of CI's whole ``signoff run signoff/achrun.toml`` on a clean clone of
commit 85be796, condensed, with a column for the netlist: "extracted core" means the drawn CSA,
feedback and shaper from their reduced extraction and the other blocks as schematics with
estimated wire loads; "schematic" means no drawn block takes part; "model" means a figure of the
Python error model, whose block parameters come from runs with the extracted core. signoff's
status column reads "on the schematic" for every analog row of this configuration (its notes
list only the undrawn blocks as SPICE). The logic rows come from Icarus and the OpenROAD flow.
The drawn core's own run (drc, lvs and peaking on signoff/achrun_core.toml) ended SIGNOFF PASS in
the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 44 14 10 7 13 12

   * - row
     - limit
     - worst
     - unit
     - where
     - netlist
   * - Code span for 16 fC above the 0 fC code, typical corner
     - 150 to 210
     - 172
     - codes
     - tt
     - extracted core
   * - Smallest code step between 0, 2, 4, 8 and 16 fC
     - at least 1
     - 20
     - codes
     - ff_70c
     - extracted core
   * - Code for 0 fC
     - 4 to 40
     - 28 (20 at least)
     - codes
     - ss_0c
     - extracted core
   * - Code span for 16 fC above the 0 fC code
     - 150 to 210
     - 165 (172 at most)
     - codes
     - ff_70c
     - extracted core
   * - Overflow flag after 16 fC
     - at most 0
     - 0
     -
     - every corner
     - extracted core
   * - Shaper peaking time, 10 pF strip
     - 0.7 to 1.3
     - 1.201 (0.824 at least)
     - us
     - ss_70c
     - extracted core
   * - ENC from .noise, 10 pF and 0.2 nA
     - at most 900 (goal 700)
     - 576
     - e
     - ff_70c
     - extracted core
   * - ENC of the quieter front end (project row)
     - at most 550
     - 576 (missed)
     - e
     - ff_70c
     - extracted core
   * - Pedestal sigma, 20 mismatch samples
     - at most 2
     - 0.88
     - LSB
     - ss_70c
     - extracted core
   * - Code for 8 fC in each of 10 mismatch samples
     - at least 1, no overflow
     - 110 to 115
     - codes
     - ss_0c, ss_70c
     - extracted core
   * - Hold droop over the 6.4 us conversion
     - at most 0.5
     - 0.043
     - LSB
     - ff_70c
     - schematic
   * - CSA phase margin, 2 pF and 20 pF strips
     - at least 55
     - 81.9
     - deg
     - tt, 2 pF
     - extracted core
   * - Shaper loop phase margin
     - at least 55
     - 62.6
     - deg
     - ff_70c
     - extracted core
   * - Bias start-up after fast and slow supply ramps
     - at most 20
     - 8.0
     - us
     - ss_70c
     - schematic
   * - Channel power over a 16 fC cycle, logic included
     - at most 240
     - 188.8
     - uW
     - tt
     - extracted core
   * - Model against transistors, code for 8 fC
     - at most 3
     - 1
     - LSB
     - ss_0c
     - model and extracted core
   * - Model against transistors, hold node as the sink starts, 8 fC
     - -0.5 to 0.5
     - -0.21
     - LSB
     - ss_70c
     - model and extracted core
   * - Model against transistors, hold node as the comparator falls, 8 fC
     - -0.3 to 0.3
     - -0.08
     - LSB
     - ss_0c
     - model and extracted core
   * - Model against transistors, count between, 8 fC
     - -1 to 1
     - -0.41
     - LSB
     - ss_70c
     - model and extracted core
   * - Model INL, 0 to 16 fC (stretch)
     - at most 0.5
     - 0.26
     - LSB
     - ss_70c
     - model
   * - The model's span for 16 fC
     - 150 to 210
     - 166 to 173
     - codes
     - every corner
     - model
   * - The model's overflow flag for 16 fC
     - at most 0
     - 0
     -
     - every corner
     - model
   * - Failed checks of the logic testbench
     - at most 0
     - 0
     -
     - RTL and gates
     - Icarus
   * - Unknown outputs after reset
     - at most 0
     - 0
     -
     - gates
     - Icarus
   * - Violations after detailed routing
     - at most 0
     - 0
     -
     -
     - OpenROAD
   * - Worst slack with 5% derate, slow and fast
     - at least 0
     - 0.389 and 0.129
     - ns
     - slow, fast
     - OpenROAD
   * - vref_sh movement during a 16 fC pulse
     - at most 0.1
     - 0.0030
     - mV
     - ss_0c
     - extracted core
   * - Tail of 16 fC at the next hold instant, 10 us later, whole channel
     - -0.5 to 0.5
     - 0.20
     - LSB
     - tt
     - extracted core
   * - CSA cascode Vds above Vdsat
     - at least 0
     - 84
     - mV
     - tt
     - extracted core
   * - CSA loop gain at 1 MHz
     - at least 6
     - 6.2
     - dB
     - ff_70c, 20 pF
     - extracted core
   * - Held amplitude for 8 fC against the line from 0 to 16 fC
     - -0.5 to 0.5
     - -0.30
     - LSB
     - ss_0c
     - extracted core
   * - Tail of 16 fC 10 us later, 20 mismatch samples
     - -0.5 to 0.5
     - 0.99 (missed)
     - LSB
     - ss_0c
     - extracted core
   * - Tail of 16 fC 20 us later, 20 mismatch samples
     - -0.5 to 0.5
     - -0.55 (missed)
     - LSB
     - ss_0c
     - extracted core
   * - 41st of 16 fC events 20 us apart with leakage, against the first
     - -0.5 to 0.5
     - 0.26
     - LSB
     - ss_70c
     - extracted core
   * - Shaper output 20 us after 100 fC, at the hold instant
     - -0.5 to 0.5
     - -0.37
     - LSB
     - ss_0c
     - extracted core
   * - Least Vds above Vdsat in the run-down sink and its reference
     - at least 20
     - 22.6
     - mV
     - ss_70c
     - schematic

Every row of the specification is met. Three of the project's own rows are missed and listed in
signoff/pending: the tail 10 us after a full-scale event over mismatch, which is the reason for
the 20 us event spacing (with its three recorded attempts); the tail 20 us after it, -0.55 LSB
in one sample of 40 at ss_0c, with no attempt yet; and the quieter front end's ENC, 560 e at
ss_70c and 576 e at ff_70c against its aim of 550 e.

Error model
-----------

The model (model/achrun_model.py) builds the code from block runs at the same corner. The held
value is a quadratic in the charge, fitted to the front end held at the logic's hold instant
for 0, 4, 8, 12 and 16 fC. The hold node then droops over the last 30 ns of the settling gap
and takes a step as the sink is switched in, after which it falls at the run-down slope. The
comparator falls its delay after the node passes the threshold plus its offset, and the
synchroniser adds two counts. The code noise is the ENC carried through the held gain and the
run-down step. The INL is taken against the straight line through the 0 and 16 fC ends of the
model's code before rounding, in steps of 0.25 fC.

.. list-table:: Model parameters and figures (make plots on commit 6d220c9, extracted core)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt
     - ss_0c
     - ss_70c
     - ff_70c
   * - peaking time (us)
     - 0.99
     - 1.19
     - 1.20
     - 0.82
   * - held gain (mV/fC)
     - 26.4
     - 23.8
     - 23.5
     - 28.0
   * - comparator offset (mV)
     - -0.57
     - -0.97
     - -1.07
     - -0.06
   * - comparator delay (ns)
     - 55
     - 62
     - 61
     - 51
   * - run-down step, one LSB (mV)
     - 2.45
     - 2.23
     - 2.23
     - 2.72
   * - step as the sink is switched in (mV)
     - -0.72
     - -0.99
     - -1.10
     - -0.06
   * - ENC (e)
     - 516
     - 492
     - 561
     - 577
   * - code noise (LSB rms)
     - 0.89
     - 0.84
     - 0.95
     - 0.95
   * - model code for 0 fC
     - 23
     - 28
     - 28
     - 19
   * - model code for 8 fC
     - 110
     - 113
     - 112
     - 102
   * - transistor code for 8 fC
     - 110
     - 114
     - 113
     - 102
   * - model span for 16 fC (codes)
     - 173
     - 171
     - 169
     - 166
   * - model INL (LSB)
     - 0.14
     - 0.25
     - 0.26
     - 0.25

.. image:: model_inl.png
   :alt: Model INL against charge at the four corners, a bow of 0.14 to 0.26 LSB at mid-scale

The INL is the held value's curvature, largest at mid-scale. The run-down is taken as straight;
its fit leaves at most 0.22 mV (0.1 LSB) of residual, which the model does not carry. The droop
with the sink steered away is below 0.0007 LSB per microsecond at every corner (make plots on
commit 6d220c9).

Shaped pulse
------------

.. image:: shaped_pulse.png
   :alt: Hold node against time after an 8 fC charge at the four corners, peaking at 0.8 to 1.2 us

The hold node tracks the shaper output for 8 fC at the four corners (model bench in make plots
on commit 6d220c9, extracted core). The held value lies within 1.9% of the peak at every corner
(peaking, CI's run).

Noise
-----

The ENC is 515, 492, 560 and 576 e at tt, ss_0c, ss_70c and ff_70c with a 10 pF strip and
0.2 nA of leakage (enc, extracted core, CI's run), under the specification's 900 e and its
stretch goal of 700 e. The project's aim of 550 e (enc_quiet) is missed at ss_70c and ff_70c,
and at the crossings of ff transistors with slow passives at 1.08 V and 70 C (593 e) and of sf
transistors at 1.08 V and 70 C (554 e, make crossings); each miss is listed in
signoff/pending. ngspice has no periodic noise analysis, so this is an estimate from .noise
of the front end while tracking, divided by the charge gain at the peak. The hold switch's kT/C
noise on 4 pF (32 uV) and the comparator's noise are not in it. At the held gain this is 0.84 to
0.95 LSB rms of code noise (model).

.. list-table:: ENC by block and by main device, root-sum-square shares (enc_breakdown in make plots on commit 6d220c9, extracted core)
   :header-rows: 1
   :widths: 50 25 25

   * - share (e)
     - tt
     - ff_70c
   * - achrun_csa
     - 372
     - 427
   * - of which the input device xm1
     - 302
     - 353
   * - of which the fold sink xm2
     - 179
     - 198
   * - achrun_feedback
     - 249
     - 292
   * - of which the reset (xmk4 164 and 198, xmt 105 and 125)
     - 213
     - 253
   * - of which the pz fold's source, sink and the replica
     - 82, 69, 72
     - 89, 76, 85
   * - achrun_shaper
     - 223
     - 223
   * - of which R1
     - 144
     - 147
   * - of which the amplifier
     - 131
     - 128
   * - achrun_ref
     - 80
     - 72
   * - strip (leakage shot noise and its diode)
     - 74
     - 78
   * - achrun_bias
     - 59
     - 58
   * - total
     - 515
     - 576

.. list-table:: ENC against the strip's capacitance (make enc-cdet on commit 6d220c9, extracted core)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - corner
     - 2 pF
     - 5 pF
     - 10 pF
     - 20 pF
   * - tt
     - 365
     - 411
     - 515
     - 767
   * - ff_70c, the worst corner at 10 pF
     - 406
     - 459
     - 576
     - 858

Between 10 and 20 pF the ENC grows by about 25 e/pF at tt and 28 e/pF at ff_70c, the series
noise of the input device on the larger input capacitance.

Power
-----

The channel takes 188.8 uW at tt over a 16 fC conversion cycle, 159.0 uW analog and 29.8 uW
logic (power bench in CI's run, logic as kit transistors), within the specification's 240 uW.
The logic's ten flip-flops that hold the baseline holder off after each trigger raised it from
17.4 uW; before the front end was made quieter the channel took 177.7 uW, and the 188.8 uW is
listed in signoff/pending against that aim. The analog power by block is the quiescent power at
tt while tracking (block_power in make plots on commit 6d220c9).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - block
     - power (uW)
     - netlist
   * - achrun_csa
     - 88.2
     - extracted
   * - achrun_shaper, with its reference buffer and baseline holder
     - 50.7
     - extracted
   * - achrun_bias
     - 13.9
     - schematic
   * - achrun_comp
     - 3.6
     - schematic
   * - achrun_ref
     - 2.3
     - schematic
   * - achrun_rundown
     - 0.6
     - schematic
   * - achrun_feedback
     - 0.10
     - extracted
   * - achrun_sh
     - 0.0
     - schematic
   * - analog total
     - 159.4
     -
   * - achrun_ctrl (16 fC cycle)
     - 29.8
     - kit transistors

The reference current is supplied from outside and is not counted.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - block
     - area (um^2)
     - source
   * - achrun_csa
     - 25516 (171 x 149 um)
     - drawn, CI's run of the core
   * - achrun_feedback
     - 27798 (144 x 192 um)
     - drawn, CI's run of the core
   * - achrun_shaper
     - 51888 (212 x 245 um)
     - drawn, CI's run of the core
   * - achrun_ctrl, placed and routed
     - 14094 die, 6592 core, 2673 cells
     - OpenROAD flow, logic_flow in CI's run
   * - bias, reference, hold, run-down and comparator
     - not drawn
     -

.. image:: core_layout.png
   :alt: The three drawn cells of the core stacked as a column, CSA at the top

Power-up and over-range recovery
--------------------------------

After a supply ramp of 10 us the reset charges the strip node with its sub-nA current, and the
baseline holder then settles the shaper. Power-up settling is the last time that the shaper
output is one step (2.5 mV) from its operating point. An over-range event of 100 fC clips the
CSA, which the reset then discharges at its full tail current while the replica follows it;
recovery is the last time that the shaper output is one step from its baseline. Both come from
``make recovery`` on commit 6d220c9 (doc/record/recovery.md), front end with the extracted core,
tracking, with the holder off for 10 us from the trigger as the logic holds it.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt
     - ss_0c
     - ss_70c
     - ff_70c
   * - power-up settling, shaper within one step (ms)
     - 6.3
     - 8.9
     - 7.8
     - 4.0
   * - recovery from 100 fC, within one step (us)
     - 9.6
     - 11.4
     - 12.2
     - 7.7
   * - shaper offset 20 us after 100 fC (mV)
     - -0.3
     - -0.8
     - 0.0
     - -0.1
   * - shaper output at the hold instant 20 us after 100 fC (LSB, overrange_recovery, CI's run)
     - -0.19
     - -0.37
     - 0.03
     - -0.14

A 100 fC event reads 255 with ovf set, and the logic converts every later event. On the whole
channel 8 fC events 20 and 30 us after 100 fC read within one code of a lone 8 fC event at all
four corners (make overrange on commit 6d220c9, doc/record/overrange.md), so the event spacing
after an over-range event is the same 20 us as after any other. Power-up settling is under
10 ms at every corner, and bias start-up alone takes at most 8.0 us.

Event spacing
-------------

Events must be at least 20 us apart. At that spacing the tail of a full-scale event moves the
next code by -0.46 to 0.43 LSB in 39 of 40 mismatch samples at ss_0c and ss_70c and by -0.55 LSB
in the other (ss_0c sample 13), which misses the 0.5 LSB of the project's row
(event_spacing_mismatch_20us, CI's run). At the five crossings of the specification's ranges it
lies within -0.45 to 0.43 LSB except for one sample of 20 at ss, 1.32 V, 0 C at -0.54 LSB (make
crossings on commit 6d220c9). Both misses are listed in signoff/pending with their figures, and
no change to the design has been tried for them yet. 10 us later the tail moves the code by up
to 0.99 LSB, which misses the same 0.5 LSB, and that row is listed in signoff/pending as out of
reach after three recorded attempts. A train of 41 full-scale events
20 us apart with the strip's leakage holds its last event within 0.26 LSB of the first
(train_tail), so 20 us is also the sustained full-scale rate.

Threshold return
----------------

The hold node is referred to vssa through the hold capacitor, while vth comes from outside, so
a voltage between vth's return and vssa moves the code. A steady offset moves the baseline with
vth (vref_sh = vth + 50 mV) and the code by -0.0006 to -0.0014 codes per mV; an offset that
arrives after the hold instant moves it by -0.37 to -0.45 codes per mV over the four corners
(vth_return in make plots on commit 6d220c9). vth's source must therefore return to vssa by its
own line, carrying no other current, so that no ground drop of the channel or the logic appears
between them during a conversion.
