achrun design note
==================

achrun reads one n-in-p strip of 10 pF and converts its charge to an 8-bit Wilkinson code. Every
block is sg13_lv transistors, cap_cmim and rppd, wired to the synthesised control logic. The
CSA, its feedback and the shaper are drawn in Magic and every channel bench simulates their
extraction; the bias, reference, hold switch, run-down sink and comparator are still schematics
with estimated wire loads. Unless a figure names another run, it comes from CI's run of the
configurations in signoff/ (the README's table) on the extracted core; block figures name the
bench and corner that made them (``signoff sim signoff/achrun.toml BENCH --corner C`` on this
revision).

Signal path
-----------

A charge Q arriving on the strip pulls the CSA input down, and the CSA output steps up by Q/Cf
with Cf = 250 fF (32 mV at 8 fC in theory, 30 mV in the peaking run at tt). The CSA is a
PMOS-input folded cascode (input 320u/0.5u at 76 uA, fold sink 80 uA, cascode branch 4 uA)
with its output baseline at vref_csa, 0.39 to 0.51 V over the corners, set by a Krummenacher
reset. The reset's tail of about 2 nA gives a large-signal decay time of 11 us at tt (peaking,
tau_f_us) and takes the strip's 0.2 nA with a shift of the baseline of about 5 mV
(csa_shift_mv).

The shaper is a non-inverting CR-RC stage: C1 (1.63 pF) and R1 (511 kohm) at the amplifier's
non-inverting input, R2 (0.85 Mohm) parallel C2 (1 pF) in its feedback and R3 (38 kohm) from the
inverting input, so G = 1 + R2/R3 = 23. A step V at the CSA gives V e^-x (1 + (G-1) x) with x =
t over the shaping time, which peaks at x = (G-2)/(G-1). The peak at the hold node comes about
1.0 us after the charge at tt and 0.81 to 1.20 us over the corners. R1 and R3 return to a
unity-gain buffer of vref_sh inside the shaper, because vref_sh itself has 50 kohm behind it.

The amplifier is a two-stage Miller amplifier with a PMOS pair in weak inversion, drawn ABBA,
with its wells on the common source. Its loop, broken between the output and the CR-RC network,
has more than 60 degrees of phase margin at every corner with the hold switch and capacitor on
its output (shaper_loop).

The control holds the pulse 39 to 40 clocks after the trigger, and the held value lies within
2.5% of the peak at every corner (peaking, held_vs_peak_pct). Two clocks later a 400 nA
cascoded sink, steered from a dump node, runs the 4 pF hold capacitor down at 2.5 mV a clock,
and an 8-bit counter runs until the comparator's output, through a two-flop synchroniser, falls.

Threshold-referenced baseline
-----------------------------

achrun_ref mirrors the bench's 1 uA reference current into a pedestal current of 1 uA that flows
from vref_sh through R_ped = 50 kohm into the vth pin, so vref_sh = vth + 50 mV wherever the
bench's source impedance puts vth. The shaper's baseline holder forces the shaper output to
vref_sh at DC, so the pedestal is I_ped R_ped C_hold / (I_rd T_clk) plus the synchroniser's
count, and the gain rests on the ratios C_hold/Cf and I_rd/iref and on G.

The holder is a PMOS OTA on 2 nA, integrating on 20 pF, whose output trims the balance of the
amplifier's first stage through a degenerated NMOS (0.35 uA, 300 kohm). Its own offset is what
reaches the pedestal. The pedestal sigma over 20 seeds is 0.89 to 0.90 LSB at the slow corners
(pedestal), and 0.93 to 0.94 LSB over 200 seeds (doc/corners.rst).

Holder off during events
------------------------

The holder cannot tell a pulse from a shift of the baseline, and a pulse has a large net area
(G V tau). On a 16 fC pulse the holder slews at its full 2 nA, and between events it pulls back
only with its small-signal gm, so before the holder was gated a train of 41 events 20 us apart
left the shaper's baseline 12 mV low and the last event about 5 LSB below the first (train).

The logic therefore takes the holder off for each event. holder_en falls with the accepted
trigger and rises 400 clocks (10 us) later, or two clocks after done if that is later. A 16 fC conversion ends 6.3 us after the trigger, but the pulse's tail is still around
10 mV then, and releasing the holder at that point left the train 0.83 LSB low at ss_0c
(schematics). While holder_en is low, the NMOS switch xhsw leaves xhb's gate (hg) on its own
0.7 pF, so the OTA keeps its bias and vh stays where it was. Cutting the holder's tail current,
or opening its output, would let the mirror go on sinking from vh instead.

The synchroniser puts the fall of holder_en 50 to 75 ns after the trigger, and by then fb has
already risen by 48 to 87 mV for 16 fC. A switch straight from fb held hg that far high for
10 us, and the train came out 9.3 LSB low (tt, schematics). hg therefore sees fb through two RC
sections, 484 kohm on 1 pF and 484 kohm on the gate itself, which keep it within 0.6 mV of the
baseline at the switch's opening. The holder's loop is some milliseconds slow, so the sections
cost it nothing. The switch is of minimum size, and its charge pulls hg down by 0.7 mV at tt and
0.9 mV at ff_70c (schematics), which leaves the train a little high.

The holder used to leave the baseline about 0.2 LSB low after every full-scale event, and C1 had
been set by simulation with that in place. Once the holder was gated, a lone 16 fC event read
0.47 and 0.27 LSB high at tt at the hold instants 10 and 20 us later (tail), so C1 was made
1.8% larger and R1 as much shorter, which brings those two figures to 0.10 and 0.05 LSB.

The gate costs ten flip-flops (the 9-bit count and holder_en itself), and their clock load
raises the logic's power over a 16 fC cycle from 17.4 to 29.8 uW at tt (power).

.. list-table:: The 41st event of the train against the first (train, extracted core)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - corner
     - tt
     - ss_0c
     - ss_70c
     - ff_70c
   * - train_tail_lsb, holder always on
     - -5.04
     - -4.85
     - -5.78
     - -4.95
   * - train_tail_lsb, holder gated
     - 0.18
     - 0.13
     - 0.17
     - 0.21

The CSA's cascode headroom
--------------------------

The NMOS cascode xm3 of the CSA must keep its Vds above its Vdsat from ss at 0 C to ff at 70 C,
while the fold node must stay above the fold sink's Vdsat. Both saturation voltages grow with
temperature, so the two levels are made to follow it. The cascode's gate comes from a
quarter-size copy of xm3 (xmb5) whose source sits on 270 kohm carrying 1 uA from the bias, so
the fold node is that drop, about 0.27 V at tt. vref_csa, the output baseline, is 0.5 uA through
880 kohm in achrun_bias. The beta multiplier's current is proportional to absolute temperature
over its own rppd, so both levels are resistor ratios that rise with temperature, and neither
depends on a threshold voltage. The PMOS load cascode gets the same replica from vdd. In
csa_loop xm3 keeps 64 to 90 mV of margin at the corners and the crossings, and the 8 fC held
amplitude sits within 0.42 LSB of the line from 0 to 16 fC everywhere (peaking).

Pole-zero network and event spacing
-----------------------------------

The CSA's reset decay is not an exponential at large signals, because the Krummenacher pair
saturates, so a passive pole-zero resistor cannot cancel it. As in ASTRA (A novel fully depleted
monolithic active CMOS microstrip sensor, section 5.2), a replica of the reset current drives the
shaper's input node pz, between C1 and R1. A replica pair on six times the reset's tail copies
the fast part, and a copy of the leakage source, six times xmk4 on the same slow gate, copies the
slow part. C1 is six times the replica's effective Cf, set by simulation on the extracted core.

The replica pair's drain cannot sit on pz, which is about 0.35 V while the pair's tail sits at
0.2 to 0.42 V, so xmr1 drains into a PMOS common-gate stage (xmr8 sources 1.2 to 1.6 times the
replica tail into the fold node, xmr9 passes what xmr1 leaves to pz). A common-gate stage has no
gain error, where a mirror of nA currents cannot be both fast and matched. The fold's standing
current is taken out of pz again by an NMOS sink whose diode is fed through copies of the fold's
own devices, so that the sink and the source see the same drain voltages.

The cancellation rests on the ratio of the replica's tail to the reset's tail. Both are drawn
from one unit, 1u/128u (the reset's tail four units, 512 um2, the replica's 24 units), in one
common-centroid array with the diode that feeds them. The unit is long and narrow on purpose: a
wide unit sits at a Vgs of a few tens of mV at these currents, where the diode is no longer
saturated. Over 20 mismatch samples at ss_0c and ss_70c the tail of a 16 fC event at the hold
instant of an event 10 us later lies between -0.73 and 1.34 LSB (tail), and without mismatch it
is 0.31 and 0.39 LSB there. Much of that is the shaper's own tail: the x e^-x term of a CR-RC
stage with G = 23 still holds about 0.3% of the peak at 11 us when the R C product is 20% long.
The 10 us row therefore stays unmet after three recorded attempts (doc/failures.rst and
signoff/pending), and the channel's minimum event spacing is 20 us. There the samples lie
between -0.28 and 0.34 LSB at ss_70c and between -0.53 and 0.52 LSB at ss_0c, where the spread
alone is wider than the row's 1 LSB window, so two samples miss it (event_spacing_mismatch_20us).
At tt the tail 10 us after 16 fC is 0.10 LSB, and the whole channel reads the tail at the next
hold instant as 0.14 LSB (spacing, event_spacing).

An over-range event of 100 fC reads 255 with ovf set, and the logic converts every later event.
The CSA output clips (near 0.75 V at ss_0c and 0.93 V at ff_70c) and the reset removes the
charge at its full tail current, which takes tens of microseconds. The replica follows the reset
during that ramp, but not exactly, so the shaper output sits a few millivolts off its baseline
until the ramp ends. The recovery, the last time that the shaper output is one step (2.5 mV)
from its baseline, is 11 us at ss_0c and 15 us at ss_70c but 31 us at tt and ff_70c, where it
sits 5.8 mV low 20 us after the charge (make recovery, front end on the extracted core). The
whole channel at ff_70c reads 8 fC events 20 and 30 us after 100 fC two codes low (make
overrange). The datasheet therefore asks for 40 us after an over-range event, and 20 us after
any other.

The drawn core
--------------

The core is one column in signal order: the CSA (171 x 149 um) with its input device along the
edge that faces the input pad, the feedback (144 x 155 um), and the shaper (212 x 245 um) with
its capacitors along the far side. No top level is drawn, so the wires between the blocks keep
their estimated loads in cells/achrun_channel.spice and the benches' front end (20 fF on the
input and on pz, 10 fF on the CSA output, 20 fF on the shaper output).

.. image:: core_layout.png
   :alt: The three drawn cells of the core stacked as a column, CSA at the top

Each script in layout/ places the kit's generators by coordinates and wires them by hand
(``make layout``). The matched groups are drawn as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - group
     - arrangement
   * - CSA input device xm1
     - one row of 128 fingers of 2.5/0.5 um along the top edge, in an n-well tie ring to vdd
       inside a p+ substrate ring to vss; the in wire is a 3 um stub
   * - CSA fold-sink mirror
     - one row of 2.5/2 um fingers: dummies, eight of xm2, xmb1, eight of xm2, dummies
   * - CSA load mirror
     - xmb3, xm5 and xmb4 as one row of 1/2 um fingers, drains B A B C B A B, dummies at the
       ends
   * - CSA cascode replicas
     - xmb5 beside xm3's fingers and xmb7 beside xm4's, same orientation, dummies at the ends
   * - reset tail and replica tail
     - one column of 34 rows of 1u/128u, mirror-symmetric: xmt's four and the diode's four
       units spread among the replica's 24, dummies at both ends
   * - Krummenacher pair and replica pair
     - one column: the replica's 12 + 12 units in the order 2 1 1 2 ... mirrored about the main
       pair xmk1, xmk2 at the centre, dummies at both ends
   * - leakage sources
     - xmk3 and xmk4 at the centre of xmr4's six units, dummies at the ends
   * - fold devices
     - xmf2, xmf3, xmf5 and the ten units of xmr8 in one column centred on its middle row; xmf6
       at the centre of xmr6's ten units
   * - shaper input pair
     - ABBA of w 5 l 1 nf 2 halves in one n-well on ts, dummies on ts at both ends
   * - shaper mirror load, buffer pair and load, holder pair
     - ABBA of two halves each, with dummies; the holder load (0.3 um wide) as a stack
   * - R2 and R3
     - straight 0.5 um segments in one direction, R3 beside R2's first segment
   * - holder input filter and switch
     - both resistors as one run of 26 segments right of the field, its middle strap taking the
       1 pF below it; the switch level with the far end, its gate line 3 um from hg, since
       0.7 fF between them put 1 mV onto hg at each edge of holder_en

The script-drawn resistors are straight rppd segments in series, because Magic's snake form does
not extract correctly; the schematics list the same segments. Capacitor arrays are joined with
each script's own Metal5 and TopMetal1 bars, because the generator leaves the columns of an
array apart.

Simulating the extraction
-------------------------

Magic's netlist of the core writes every MOS finger, capacitor unit and rppd segment as a device
of its own, and every rppd body as a floating net tied to ground through 1e15 ohm. Simulated as
it is, the peaking deck took about seven times as long as on the schematics. The channel
simulates a reduced netlist instead (layout/reduce_extracted.py, set as each cell's extracted
netlist in signoff/): floating bodies are dropped with their capacitors, each series resistor
becomes three sections of the same resistance with the wiring capacitance of its inner nodes
shared between their ends, and parallel devices become one instance with m. On the peaking,
enc, csa_loop and shaper_loop benches at tt its figures lie within 0.2% of the full extraction's
(0.4 degree of phase margin), and convert8 reads the same code. signoff checks that the reduced
netlist matches the schematic and holds Magic's capacitance.

What changed from ASTRA, and why
--------------------------------

ASTRA (A novel fully depleted monolithic active CMOS microstrip sensor, chapter 5) ran at 1.2 V
in a 110 nm process with high-threshold devices only. achrun keeps its chain (CSA with a current
feedback, CR-RC shaper with a baseline holder, CMOS sample and hold, Wilkinson converter) and
changes the following.

Stack height
   ASTRA's high thresholds forced an output buffer after its CSA and few devices in a stack
   (section 5.2, and section 5.4.2 for its folded cascode). The sg13_lv devices have thresholds
   of 0.25 to 0.4 V, so the CSA is a four-device folded cascode: fold sink, NMOS cascode, and a
   cascoded PMOS load, with each level derived from a replica as described above. The NMOS have
   an Early voltage of only 2 to 3 V, so the open-loop gain is about 60 dB, and a few percent of
   the charge gain is lost with 10 pF.

Baseline and swing at 1.2 V
   ASTRA set its shaper baseline at 870 mV and charged the hold capacitor up towards a 0.9 V
   threshold (sections 5.3 and 5.5). achrun puts the baseline at 0.35 V and runs down towards vth
   = 0.30 V, so a 16 fC pulse can rise to about 0.8 V within 1.08 V, and the sink needs only
   0.25 V at the bottom of its run.

Switch leakage hot
   ASTRA held 0.3 pF with up to 30 pA of parasitic current (section 5.3.3). achrun holds on 4 pF
   and runs down with 400 nA, so 0.5 LSB is 0.78 nA on the hold node. No gate that is on during
   the hold sits on that node, the comparator's hold-side gate is 4 um^2, and the switch is
   without dummies (droop).

Cascode headroom slow and cold
   The cascode gates of the CSA come from replicas of the cascodes on resistor drops, and those
   of the run-down sink from diodes that track the devices' thresholds, so the headroom holds
   from ss_0c to ff_70c. The fold sink's gate is filtered by 1 Mohm on a 40 pF MOS capacitor,
   because a 16 times mirror of a noisy diode otherwise dominates the noise.

Converter
   ASTRA used a 12-bit Gray counter at 100 MHz and 5 to 200 nA (section 5.5). achrun counts 8
   bits in binary at 40 MHz with 400 nA, one event at a time, and shows the code once done.

Departures from the plan
------------------------

G is 23 rather than 19, because the CSA loses part of its charge gain and the amplifier's
bandwidth more. vref_csa is 0.39 to 0.51 V rather than 0.35 V, for the fold sink and cascode
hot. The pole-zero replica is six times the reset rather than twelve, with C1 of 1.63 pF, so that
its tail units can be large. The minimum event spacing is 20 us. achrun_feedback has a port pz,
which carries the replica's current to the shaper, and achrun_shaper has pz and a port fb, the
end of R2 and C2, which the channel ties to out; the pair is the shaper's loop break for
shaper_loop, because a bench cannot open a loop inside a cell. The reference buffer is part of
achrun_shaper. achrun_ctrl has an output holder_en, and achrun_shaper a port of that name after
pz, so that the logic can take the baseline holder off during each event.

Simulation time and co-simulation
---------------------------------

The transfer, convert8, spacing and over-range decks run the synthesised gate netlist in Icarus
inside d_cosim (bench/ctrl_cosim.spice), with a kit cell at transistor level on every pin, at
reltol 1e-3, because the logic as kit transistors took 104 s of CPU for each microsecond of the
channel. d_cosim cannot restart, so each of these decks runs one transient, and transfer
converts its five charges 10 us apart in rising order; that is shorter than the minimum event
spacing, and the tail of the 8 fC event adds at most about half a step to the 16 fC code. The
power deck runs the logic as kit transistors over one 16 fC cycle. On the extracted core the
transfer deck took about 4.5 minutes at one corner in CI's run of commit c8b3ffb, and about 20
minutes on the machine of the earlier records; CI's total stays within its budget (README).

Noise
-----

ngspice has no periodic noise analysis, so the ENC is an estimate from .noise of the front end
in track mode at the hold node, divided by the charge gain at the peak from a 4 fC transient at
the same corner (enc). The noise runs from its own operating point, guided by nodesets on the
front end's slow nodes, and the run is void when the transient's baselines differ from it by
more than 1 mV. The strip's diode and every rppd resistor contribute thermal or shot noise there.
The input device gives the largest share; the pole-zero replica's fold and sink add shot noise
into pz, which the ratio of six divides less than the earlier twelve did, so the ENC rose from
about 530 e to 612 e at tt, and it is 591 to 674 e over the corners.

Error model
-----------

The model (model/achrun_model.py) predicts the code from block figures at one corner, and the
bench ``model`` makes those figures and checks the prediction against the transistors in one
run. Its decks (model/decks) simulate, through signoff's header and netlist, the front end held
at the logic's hold instant for 0 to 16 fC, the hold capacitor run down by the sink with the
comparator on it, the comparator's trip point at DC, and the front end's noise. The held value
is fitted with a quadratic in the charge. At the sink's start the node has drooped over the rest
of the settling gap and taken a step of about 1 mV, and it then falls at the fitted run-down
slope, so the count is

   (V_held(Q) - droop x gap + step - vth - offset) / slope / T + delay / T + 2

rounded down and saturated at 255. The same bench converts 8 fC on the whole channel with the
gate netlist in Icarus, and the model meets it within one code at every corner
(model_agreement). The model's INL, against the line through its 0 and 16 fC ends, is the held
value's bow of 0.21 to 0.32 LSB, and its code noise is 1.1 to 1.2 LSB rms. Its span and
overflow flag are held to the transfer rows' limits (model_span, model_no_overflow), which is
how a run-down unit left out is caught (tests/faults/rundown_unit.patch). The measurements
(model/measure.py) have known-answer tests in tests/test_measure.py.

Conversion control
------------------

rtl/achrun_ctrl.sv synchronises trig and cmp with two flip-flops each and uses one counter for
the hold delay, the settling gap and the run-down, and a second one for the 400 clocks of
holder_en. Its testbench (bench/logic) compares the RTL and the synthesised gate netlist every
clock with a reference model of the sequence, and checks the hold instant at 35 trigger phases,
every code from 0 to 255, over-range with the comparator never falling, a comparator already
low, triggers during a conversion, triggers while the holder is still off after one, reset in
ten phases and 30 events 20 us apart (logic_bench). Each conversion also checks the edges of
holder_en. The reset test starts every flip-flop of the gate netlist
unknown and looks for X or Z on the outputs after reset (logic_reset). flow/orfs.sh takes the
logic through the kit's stock OpenROAD flow at 40 MHz with the slow and fast corners repaired
and 5% derates, and flow/slack.tcl times the routed block one corner at a time, with the
flow's nominal extraction at both; the worst slack
is 0.39 ns slow and 0.13 ns fast, a hold margin (logic_flow). rst_n is timed as a synchronous
release, so the chip's reset must be released on clk.

