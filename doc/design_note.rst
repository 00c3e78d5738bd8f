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
with Cf = 250 fF (32 mV at 8 fC in theory, 27 mV in the peaking run at tt). In every bench the
charge is one current pulse (bench/charge.spice) with 1 ns edges and a 20 ns top, whose height
is Q over its 21 ns area, and tests/test_charge_pulse.py checks that each deck's source delivers
its Q. The CSA is a PMOS-input folded cascode (input 640u/0.5u at 77 uA, fold sink 80 uA,
cascode branch 4 uA) with its output baseline at vref_csa, 0.40 to 0.52 V over the corners, set
by a Krummenacher reset. The reset's tail of about 1.7 nA gives a large-signal decay time of 8
to 17 us over the corners, 12 us at tt (peaking, tau_f_us, CI's run), and takes the strip's
0.2 nA with a shift of the baseline of 4 to 7 mV (csa_shift_mv).

The shaper is a non-inverting CR-RC stage: C1 (2.4 pF) and R1 (343 kohm) at the amplifier's
non-inverting input, R2 (0.85 Mohm) parallel C2 (1 pF) in its feedback and R3 (38 kohm) from the
inverting input, so G = 1 + R2/R3 = 23. A step V at the CSA gives V e^-x (1 + (G-1) x) with x =
t over the shaping time, which peaks at x = (G-2)/(G-1). The peak at the hold node comes about
1.0 us after the charge at tt and 0.82 to 1.20 us over the corners. R1 and R3 return to a
unity-gain buffer of vref_sh inside the shaper, because vref_sh itself has 50 kohm behind it.

The amplifier is a two-stage Miller amplifier with a PMOS pair in weak inversion, drawn ABBA,
with its wells on the common source. Its loop, broken between the output and the CR-RC network,
has more than 60 degrees of phase margin at every corner with the hold switch and capacitor on
its output (shaper_loop).

The control holds the pulse 39 to 40 clocks after the trigger, and the held value lies within
1.9% of the peak at every corner (peaking, held_vs_peak_pct, CI's run). Two clocks later a 400 nA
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
reaches the pedestal. The pedestal sigma over 20 seeds is 0.86 to 0.88 LSB at the slow corners
and 1.08 V (pedestal, CI's run), and 0.96 LSB over 200 seeds (make pedestal-200 on commit
c280e02; Corners, crossings and recorded runs).

Run-down sink headroom
----------------------

With the hold node at vth = 0.30 V the sink's unit and cascode share about 0.298 V, and each must
stay 20 mV above its Vdsat at every corner (rundown_margin). In weak inversion the kit's Vdsat is
about 4 kT/q, 0.10 V at 0 C and 0.125 V at 70 C, so at 70 C the tail node between the two has a
window of about 8 mV. The units (22.4u/14u, W/L 1.6) and the cascodes (6u/4u) are in weak
inversion, and rather than aim a bias at that window we hold the tail in it with an amplifier on
the cascode gate. The target is vth/2, where the unit's and the cascode's margins come out equal
for any threshold, and a divider of two 1.8 Mohm rppd resistors from vth makes it (vbc_rd). The
divider takes 82 nA of the pedestal current that would otherwise flow into the vth pin.

Each amplifier is a PMOS pair in weak inversion on about 0.1 uA with an NMOS mirror load, biased
from a unit-length NMOS on vbn_rd. The one in achrun_rundown compares tail with vbc_rd and drives
the two cascode gates. Its gain of about 35 also keeps tail within 0.3 mV while the hold node runs
from 0.8 to 0.3 V, so the cascode no longer passes the hold voltage on to the units. A second
amplifier in achrun_ref holds the reference's ref_tail at vbc_rd in the same way, so the
reference units work at the sink units' Vds, and its output also biases the pedestal copy's
cascode. Both amplifiers hold their tail about 3 mV below vbc_rd, and the divider is made 1%
uneven so that the two margins come out even at 70 C. Note that the sink amplifier's 0.13 uA
returns through the sink's vss, so the droop bench's i_sink and c_hold_pf, which take the sink
current from that pin, read high by that much.

The reference's cascodes drain into ref_top, and an NMOS follower (1u/10u at 0.5 to 0.6 uA) takes
vbn_rd a Vgs below it, because the units' own Vgs (44 mV at ff_70c) cannot hold the cascodes
above their Vdsat. Under 8 pF of unit gates the follower's pole would ring the loop, so a 1.5 pF
MIM capacitor from ref_top to vbn_rd carries ref_top's movement onto the gate line in about the
ratio the follower has at DC, and the loop closes on the units' gm as it would for a
diode-connected stack. A 5% step of iref overshoots by 2 to 4%.

The pedestal copy is a single unit with its cascode, and the PMOS mirror makes the 1 uA pedestal
from five output units against one diode unit. This saves the 0.8 uA that the follower and the
amplifiers draw. The least margins over the sink and the reference's stacks, on the schematic
(rundown_margin), are listed below.

.. list-table::
   :header-rows: 1

   * - corner
     - sink unit
     - sink cascode
     - reference units
     - reference cascodes
     - pedestal copy
   * - tt
     - 37.6 mV
     - 38.8 mV
     - 37.7 mV
     - 241 mV
     - 41.9 mV
   * - ss_0c
     - 46.9 mV
     - 47.5 mV
     - 47.1 mV
     - 340 mV
     - 46.1 mV
   * - ss_70c
     - 22.6 mV
     - 22.6 mV
     - 22.8 mV
     - 232 mV
     - 24.1 mV
   * - ff_70c
     - 22.7 mV
     - 24.1 mV
     - 22.8 mV
     - 84 mV
     - 33.7 mV

The table below sets the design against the one it replaced (2u/25u units, self-biased through
an 80 kohm resistor). The sink current's change is a DC sweep of the hold node from 0.3 to 0.8 V
in the rundown_margin deck, as (I(0.8 V) - I(0.3 V)) / I(0.3 V). Settling is the last time after
a 1 us ramp of vdd and iref from zero that vbn_rd or vbc_rd is more than 1 mV, or the sink current
more than 2%, from its operating point, in the same deck. The cascode gates themselves are
within 1 mV by 4 us.

.. list-table::
   :header-rows: 1

   * - figure
     - corners
     - now
     - before
   * - sink current change, 0.3 to 0.8 V
     - tt, ss_0c, ss_70c, ff_70c
     - 0.021, 0.010, 0.015, 0.087%
     - 0.38, 0.28, 0.40, 0.50%
   * - sink current sigma, 20 samples
     - tt
     - 0.60%
     - 0.69%
   * - supply current of the rundown_margin deck
     - tt
     - 3.054 uA
     - 2.997 uA
   * - settling after the supply ramp
     - tt, ss_0c, ss_70c, ff_70c
     - 3.2, 3.6, 3.5, 2.5 us
     - 2.4, 2.4, 2.7, 2.6 us
   * - gate area, achrun_ref and achrun_rundown
     -
     - 3670 um2 and 1020 um2 MIM
     - 1050 um2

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
1.8% larger and R1 as much shorter. With the replica's tail units at 1.02 um (Pole-zero network
and event spacing) the two figures are 0.21 and 0.13 LSB at tt (tail without mismatch, signoff
sim on commit 6d220c9).

The gate costs ten flip-flops (the 9-bit count and holder_en itself), and their clock load
raises the logic's power over a 16 fC cycle from 17.4 to 29.8 uW at tt (power).

.. list-table:: The 41st event of the train against the first (train, extracted core): always on, the holder before its gate (Design failures, Holder pulled down by a train of events); gated, CI's run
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
     - 0.22
     - 0.19
     - 0.26
     - 0.22
   * - CSA baseline before the 41st event against a lone one (mV)
     - 1.4
     - 9.6
     - 4.4
     - -4.9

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
csa_loop xm3 keeps 74 to 142 mV of margin at the corners and the crossings, and the 8 fC held
amplitude sits within 0.41 LSB of the line from 0 to 16 fC everywhere (peaking; CI's run and
make crossings on commit 6d220c9).

Pole-zero network and event spacing
-----------------------------------

The CSA's reset decay is not an exponential at large signals, because the Krummenacher pair
saturates, so a passive pole-zero resistor cannot cancel it. As in ASTRA (A novel fully depleted
monolithic active CMOS microstrip sensor, section 5.2), a replica of the reset current drives the
shaper's input node pz, between C1 and R1. A replica pair on 9.3 times the reset's tail copies
the fast part, and a copy of the leakage source, 9.3 times xmk4 on the same slow gate, copies
the slow part. C1 is 9.3 times the replica's effective Cf, set by simulation on the extracted
core.

The replica pair's drain cannot sit on pz, which is about 0.35 V while the pair's tail sits at
0.2 to 0.42 V, so xmr1 drains into a PMOS common-gate stage (xmr8 sources 0.9 to 1.06 times the
replica tail into the fold node, xmr9 passes what xmr1 leaves to pz). A common-gate stage has no
gain error, where a mirror of nA currents cannot be both fast and matched. The fold's standing
current is taken out of pz again by an NMOS sink whose diode is fed through copies of the fold's
own devices, so that the sink and the source see the same drain voltages.

Every current that enters pz is noise in parallel with the signal current through C1, so the
replica's and the fold's shares fall as the ratio and C1 grow, and R1's share falls with C1 at
a fixed R1 C1. C1 cannot grow much past 2.4 pF, though. Above the shaping band R1 is the CSA's
main load, and with C1 = 3.2 pF and R1 = 257 kohm the loop gain at 1 MHz with a 20 pF strip
fell to 4.9 dB at ff_70c (csa_loop, extracted core), under the 6 dB of its row. At 2.4 pF it is
6.3 dB. The fold carries about the replica's tail rather than 1.6 times it, because its source
and sink are the largest share of the pz noise. xmr9 still passes 10 to 18 nA at rest, and by
the pair's split only an excursion of the CSA output about 100 mV below its baseline would turn
it off at ff_70c.

The common-gate bias sets fr 18 to 54 mV below in during an over-range ramp (xmc2 is half as
wide as xmr9 at about twice its current). When xmr1 stops in an over-range event xmr9 takes the whole fold current and
fr rises, and xmr8 must then stay saturated at ss_70c, where in sits only 0.36 V below vdd.
Moving fr from about in to 13 to 30 mV below it took the over-range figure down by 0.22 LSB at
ss_70c and by 0.1 LSB at ss_0c (overrange_recovery, schematic), so the two slow corners came
0.11 LSB closer.

The cancellation rests on the ratio of the replica's tail to the reset's tail. Both are drawn
from one unit, 1u/128u (the reset's tail four units, 512 um2, the replica's 36 units), in one
common-centroid array with the diode that feeds them. The unit is long and narrow on purpose: a
wide unit sits at a Vgs of a few tens of mV at these currents, where the diode is no longer
saturated. The replica's units are 1.02 um wide against the reset's 1 um, which sets the ratio:
at 1.03 um the shaper output sat 0.61 LSB high at ss_70c 20 us after 100 fC (Design failures,
Over-range and the 20 us tail at the slow corners after the holder's gate).

Over 20 mismatch samples at ss_0c and ss_70c the tail of a 16 fC event at the hold instant of an
event 10 us later lies between -0.61 and 0.99 LSB (event_spacing_mismatch, tail bench, extracted
core, CI's run). Most of that is the shaper's own tail: the x e^-x term of a CR-RC stage with
G = 23 still holds about 0.3% of the peak at 11 us when the R C product is 20% long. The 10 us
row therefore stays unmet after three recorded attempts (Design failures, Pole-zero replica
over mismatch, and signoff/pending), and the channel's minimum event spacing is 20 us. There 39
of the 40 samples at ss_0c and ss_70c lie between -0.46 and 0.43 LSB and one at ss_0c reads
-0.55 LSB (event_spacing_mismatch_20us), and at the five crossings one sample of 20 at ss,
1.32 V, 0 C reads -0.54 LSB (make crossings); both misses are listed in signoff/pending, with
no change to the design tried for them yet (Design failures, Mismatch samples moved by the
redrawn tail array). At tt the whole channel reads the tail of 16 fC at the next hold instant
10 us later as 0.20 LSB (spacing, event_spacing).

An over-range event of 100 fC reads 255 with ovf set, and the logic converts every later event.
The CSA output clips (near 0.75 V at ss_0c and 0.93 V at ff_70c) and the reset removes the
charge at its full tail current, which takes tens of microseconds. The replica pair runs at the
reset pair's current density and its drain is held within 30 mV of the CSA input, so its split
follows the reset's through the clipped ramp, and the holder is off for 10 us from the trigger.
The front end puts the shaper output -0.19, -0.37, 0.03 and -0.14 LSB from its baseline at the
hold instant 20 us after 100 fC at tt, ss_0c, ss_70c and ff_70c (overrange_recovery, CI's
run), and the whole channel reads 8 fC events 20 and 30 us after 100 fC within one code of a
lone 8 fC event at all four corners (make overrange, doc/corners.rst). The spacing after an
over-range event is therefore the same 20 us as after any other.

What is left between ss_70c and ss_0c is mostly the CSA's input. While the output ramps down
from the clip, the input moves with it by 1/A, and at ss_70c the output sits so near vdd that
the load cascode nears its triode edge and A falls to about 900, against 1500 at ss_0c (the
input's movement against the output's in overrange_recovery runs made while the replica was
tuned, not rerun on the final 1.02 um units). By our estimate the input's 11 pF then takes about 5% of the reset current
that Cf would have carried at ss_70c, and 3% at ss_0c. The load source's drop is 192 kohm times
1 uA (xrp, once 320 kohm), which gives the load cascode some of that room back.

The drawn core
--------------

The core is one column in signal order: the CSA (171 x 149 um) with its input device along the
edge that faces the input pad, the feedback (144 x 192 um), and the shaper (212 x 245 um) with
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
     - one column of 46 rows of 1u/128u, mirror-symmetric: xmt's four and the diode's four
       units spread among the replica's 36, dummies at both ends, and a substrate tie row in
       each half so that every part of the units lies within 20 um of a tie (LU.b)
   * - Krummenacher pair and replica pair
     - one column: the replica's 9 + 9 units about the main pair xmk1, xmk2 at the centre, the
       two halves ordered so that each device's centroid falls on the main pair, dummies at both
       ends
   * - leakage sources
     - xmk3 and xmk4 among xmr4's nine units (five below, four above), dummies at the ends
   * - fold devices
     - xmf2, xmf3, xmf5 and the ten units of xmr8 in one column centred on its middle row; xmf6
       at the centre of xmr6's ten units, with a substrate tie row above them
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
   The cascode gates of the CSA come from replicas of the cascodes on resistor drops, and that
   of the run-down sink from an amplifier that holds its tail at vth/2 (Run-down sink headroom),
   so the headroom holds from ss_0c to ff_70c. The fold sink's gate is filtered by 1 Mohm on a 40 pF MOS capacitor,
   because a 16 times mirror of a noisy diode otherwise dominates the noise.

Converter
   ASTRA used a 12-bit Gray counter at 100 MHz and 5 to 200 nA (section 5.5). achrun counts 8
   bits in binary at 40 MHz with 400 nA, one event at a time, and shows the code once done.

Departures from the plan
------------------------

G is 23 rather than 19, because the CSA loses part of its charge gain and the amplifier's
bandwidth more. vref_csa is 0.39 to 0.51 V rather than 0.35 V, for the fold sink and cascode
hot. The pole-zero replica is 9.3 times the reset rather than twelve, with C1 of 2.4 pF, so that
its tail units can be large and R1 leaves the CSA enough loop gain. The minimum event spacing is 20 us. achrun_feedback has a port pz,
which carries the replica's current to the shaper, and achrun_shaper has pz and a port fb, the
end of R2 and C2, which the channel ties to out; the pair is the shaper's loop break for
shaper_loop, because a bench cannot open a loop inside a cell. The reference buffer is part of
achrun_shaper. achrun_ctrl has an output holder_en, and achrun_shaper a port of that name after
pz, so that the logic can take the baseline holder off during each event.

Simulation time and co-simulation
---------------------------------

The transfer, convert8, spacing and over-range decks and the model's channel deck run the
synthesised gate netlist in Icarus inside d_cosim (bench/ctrl_cosim.spice), with a kit cell at
transistor level on every pin, at reltol 1e-3, because the logic as kit transistors took 104 s
of CPU for each microsecond of the channel. ngspice drops its truncation-error factor to 1
wherever an XSPICE device sits in the circuit; these decks set it back to its usual 7 (xtrtol),
which took the transfer run at tt from 932 to 686 s of CPU with the same five codes at tt,
ss_0c and ff_70c. d_cosim cannot restart, so each of these decks runs one transient. The
transfer deck converts 0 fC on a lone trigger first, then 2, 4, 8 and 16 fC 10 us apart in
rising order; 10 us is shorter than the minimum event spacing, and the tail of the 8 fC event
adds at most about half a step to the 16 fC code.

The power deck runs the logic as kit transistors over one 16 fC cycle, 7.3 us, and is the longest
single run of CI: 15 minutes of one core in CI's run of commit 85be796 here, 19 in that of commit
a1b6bd5, and 26 to 31 minutes on the slower machine of earlier runs. Its time is set by the logic's
clock edges, at about 2,300 time points per microsecond: neither the truncation-error factor, nor
the trapezoidal method, nor a looser tolerance, nor a larger largest step, nor the KLU solver
shortened it by more than 5% in trial runs (the whole cycle for the truncation-error factor and
the largest step, 1.2 us for the others). In CI's run signoff starts the runs in the order of
the rows, and the power row comes after the transfer, pedestal and convert8 rows, so the power
run starts 6 to 14 minutes in and sets the wall time (README). Its limit is 60 minutes rather
than signoff's default 30, which it passed once in a run beside other work on the slower
machine.

Noise
-----

ngspice has no periodic noise analysis, so the ENC is an estimate from .noise of the front end
in track mode at the hold node, divided by the charge gain at the peak from a 4 fC transient at
the same corner (enc). The noise runs from its own operating point, guided by nodesets on the
front end's slow nodes, and the run is void when the transient's baselines differ from it by
more than 1 mV. The strip's diode and every rppd resistor contribute thermal or shot noise there.
The ENC is 515, 492, 560 and 576 e at tt, ss_0c, ss_70c and ff_70c (enc, extracted core, CI's
run), 17 to 19% below the ENC before the front end was made quieter, but over the 550 e aim of
enc_quiet at ss_70c and ff_70c (signoff/pending). The enc_breakdown bench splits
it by block and device, as root-sum-square shares.

.. list-table:: ENC shares (enc_breakdown in make plots on commit 6d220c9, extracted core)
   :header-rows: 1
   :widths: 50 25 25

   * - share (e)
     - tt
     - ff_70c
   * - CSA input device xm1
     - 302
     - 353
   * - CSA fold sink xm2
     - 179
     - 198
   * - reset (xmk4 164 and 198, xmt 105 and 125)
     - 213
     - 253
   * - R1
     - 144
     - 147
   * - shaper amplifier
     - 131
     - 128
   * - fold source (xmr8 and its reference)
     - 82
     - 89
   * - fold sink (xmr6 and its reference)
     - 69
     - 76
   * - replica (pair, tail, xmr4, xmr7, xmr9)
     - 72
     - 85
   * - reference buffer of the shaper
     - 81
     - 81
   * - CSA bias mirrors, and the vbn filter resistor
     - 69 and 59
     - 75 and 58

Every current into pz adds as parallel noise against the signal current through C1, so these
shares fall as the ratio and C1 grow (Pole-zero network and event spacing). The reset's share
is that of its own current and does not depend on the replica.

The largest share of the reset is xmk4, the leakage source into the input, and about 100 e of
its 182 e at ss_70c is its induced gate noise in the kit's quasi-static PSP model. That part
is real in the model's terms: with xmk4 in the kit's RF mode (rfmode=1), which turns on the
PSP model's non-quasi-static charge and its gate and bulk resistances, its share is 182.2 e
with 100.5 e of gate noise at ss_70c, against 182.1 and 100.5 e without, and 201.2 against
201.1 e at ff_70c; the ENC moves from 551.32 to 551.35 e and from 572.63 to 572.76 e
(doc/record/attempts/nqs_xmk4.md against nqs_reference.md on commit 9d3d1b3, schematic core,
since the extraction cannot switch one instance).
At 1 to 2 nA on 8 um the device's transit frequency is some tens of kHz, inside the shaping
band, so a lag of its channel's charge was expected to change the share; the kit's model shows
none. How the model's non-quasi-static charge enters its noise analysis was not examined
further, and the figures above keep the quasi-static model.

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
(model_agreement). A code can agree while the model is wrong inside it, so the bench also reads
the channel's own run-down at 8 fC: the hold node as the sink starts and as the comparator
falls, and the count between, each against the model's (model_start_level, model_fall_level,
model_count: -0.21, -0.08 and -0.41 LSB at worst in CI's run). Four broken models, the
curvature times five, the comparator delay left out, and the comparator offset's or the start
step's sign flipped, each fail one of these rows at two to four corners
(doc/record/model_breaks.md). The model's INL, against the line through its 0 and 16 fC ends, is
the held value's bow of 0.14 to 0.26 LSB, and its code noise is 0.84 to 0.95 LSB rms. Its span and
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

