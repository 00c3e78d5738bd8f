Design failures
===============

Each note gives what failed, why, and what was changed. They are in the order met. Figures up
to the section on corners and mismatch come from schematic simulations; later ones say where
they come from.

Charge amplifier and reset
--------------------------

Bias left floating
   The first CSA netlist never connected its ib port to the reference diode, and its cascode
   bias diodes had no current source, so the operating point put the output at the supply. The
   port now feeds the diode, and a PMOS mirror feeds the cascode bias diode.

Fold sink at 200 uA
   The fold sink was 40 times its reference diode instead of 16, and the CSA drew 170 uA. The
   diode was resized to a sixteenth of the sink.

Replica out of saturation
   The pole-zero replica first sank its current straight from the shaper input, which sits at
   0.35 V, while the replica pair's sources sat near 0.29 V, so its drain had 60 mV. The replica
   now sources its current through PMOS mirrors and a fixed NMOS sink, and its pair drains into
   nodes near the CSA input's 0.84 V.

Low open-loop gain
   The kit's low-voltage NMOS have an Early voltage of only 2 to 3 V, even at L = 4 um, so the
   folded cascode gives about 60 dB and the charge gain is 4 to 5% low with 10 pF. A first
   output baseline of 0.40 V also left the cascode 50 mV above its saturation voltage. vref_csa
   was raised to 0.43 V (a longer diode in achrun_bias) and the gain loss is accepted and made up
   in the shaper's gain.

Loading by the shaper's input
   Below its crossover the CSA's closed-loop output resistance is 1/(gm beta), about 22 kohm
   with 10 pF, and the CR network's R1 draws its current through it, which takes another 6% of
   the signal. Accepted, with C1 raised so that R1 is 250 kohm.

Pole-zero ratio
   The replica's current was 15 to 30% above the value that 4 Cf dV/dt implied early in the
   reset decay, and the shaper output sat 14 mV above its baseline 8 us after 16 fC. C1 was set by
   simulation to 3.46 pF, 12 times the replica's effective Cf; the tail 8 us after 16 fC is now
   the shaper's own, about 3 mV.

Fold sink noise
   The first ENC was 3040 e at tt. The fold sink mirrors a 5 uA diode 16 times, and its gate
   filter was 1000 squares of rppd (260 kohm, not the 50 kohm intended) on 2.4 pF, a pole at
   256 kHz in the middle of the shaping band. The filter is now 1 Mohm on a 40 pF MOS capacitor,
   and the cascode gate has 20 pF of its own; ENC fell to 538 e.

Shaper and baseline holder
--------------------------

Shaper too slow
   With 1.5 pF of Miller capacitance the amplifier's bandwidth reshaped the pulse: the peak came
   at 1.17 us with a gain of 5.9 against 7.0. The compensation was cut to 0.4 pF, and the DC gain
   raised from 19 to 23 to make up the CSA's losses.

Shaper phase margin
   With the real hold switch (0.45 kohm at tt) the 4 pF hold capacitor loads the output stage
   directly, and the margin fell to 50 degrees. A 21 kohm nulling resistor puts a left-half-plane
   zero near the crossover. Resizing the second stage later cost margin again (32 degrees with a
   6 um long output device), so the output device is 2 um long and the compensation 0.5 pF, which
   gives 61 to 67 degrees over the corners.

Holder stuck at a rail
   The first holder OTA ran on 1 nA, and its W/L = 1 NMOS mirror leaked 1 nA at zero Vgs, so it
   could never pull its output up; the shaper sat 85 mV below vref_sh. The mirror devices now
   have W/L = 1/200.

Holder out of range
   With the trim's range set by a 0.4 uA source, mismatch pushed several samples to the end of
   the trim, and the pedestal sigma at ss_0c was 1.5 LSB. The main amplifier's mirror load was
   made longer (less offset and gm), and the trim was re-centred; the sigma is 0.8 to 1.0 LSB.

Holder kicking vref_sh
   An NMOS-input holder dragged its common source with the output pulse and coupled it into
   vref_sh, which moved by 0.6 mV during a 16 fC pulse; a PMOS pair with its wells on the
   common source did worse, 12 mV, through the off device's gate-to-well capacitance. The pair is
   PMOS with its wells on vdd, and vref_sh now moves by 0.04 mV after the charge's first 300 ns.

Holder leaving a shift after each event
   The holder integrates every pulse, so a 16 fC event left the baseline 1.4 LSB low 10 us later.
   Its tail current was lowered, and its trim degenerated, but at 0.5 nA the tail and its mirror
   were below the off leakage of the devices at ff, 1.32 V, 70 C, and the holder's offset reached
   -33 mV there. The holder now runs on 2 nA from devices of W/L 1/80 to 1/200, integrates on
   20 pF, and trims through 300 kohm of degeneration.

Second stage offset over corners
   The second stage's input device and the first stage's load had different lengths, so the
   first stage's operating point, and the trim that the holder needs, moved over the corners.
   The output device now has 4.3 times the load's W/L at 4.3 times its current.

Holder pulled down by a train of events
   Of 41 events of 16 fC 20 us apart, the last was held about 5 LSB below the first at every
   corner (train, extracted core), and the shaper's baseline sat 12 mV low at tt while the CSA's
   moved by 8.4 mV at most. The holder slews at its full 2 nA on every pulse and pulls back only
   with its small-signal gm between events. The logic now takes the holder's input off for each
   event (holder_en), and four forms were run on the schematics before one was drawn. A minimum
   switch straight from fb opens 50 to 75 ns after the trigger, when fb has already risen by up
   to 87 mV, so it held that error for 10 us and the train read -9.3 LSB at tt. The same switch
   with 1 Mohm and 1.3 pF behind it read -1.0 LSB, because the resistor's own charge was shared
   onto the gate when the switch opened. With the resistor ahead of the switch the gate still
   opened 1.4 mV high. Two RC sections of about 0.5 us ahead of the switch gave 0.01, 0.06 and
   -0.07 LSB at tt, ff_70c and ss_0c. Ending the gate with the conversion, 6.3 us after the
   trigger, left -0.29 and -0.83 LSB at tt and ss_0c from the pulse's tail, so the holder stays
   off for 400 clocks. On the extracted core the train reads 0.16 to 0.25 LSB.

Tail high once the holder was gated
   The holder had been pulling the baseline down by about 0.2 LSB after each full-scale event,
   and C1 was set by simulation with that pull in place. With the holder gated, a lone 16 fC
   event read 0.47 and 0.27 LSB at tt 10 and 20 us later instead of 0.28 and 0.08 (tail,
   extracted core), and 20 us after it 3 of 20 samples at ss_0c and 2 at ss_70c lay above
   0.5 LSB (up to 0.79). The whole channel read the tail at tt as 0.50 LSB (spacing). On the
   schematics 2.2% more C1 area, with R1 shorter to keep R1 C1, moved the 20 us tail by -0.27
   to -0.32 LSB, so C1's units went from 16.52 to 16.67 um and R1's segments from 67.26 to
   66.04 um. The tail now reads 0.10 and 0.05 LSB at tt, the 20 us samples lie within 0.5 LSB at
   ss_70c, and at ss_0c they span -0.53 to 0.52 LSB, against -0.42 to 0.59 before the holder
   was gated. The over-range recovery moved the other way: 20 us after 100 fC the shaper output
   reads -0.84 to -0.09 LSB over the corners, against -0.28 to 0.60 before (overrange_recovery).
   The train reads 0.13 to 0.21 LSB.

Timing and conversion
---------------------

Sample off the peak at the slow corners
   The peak moves with R C by about 20% over the corners. With the peak at 1.02 us at tt and the
   hold at 0.96 us, the held value was 2.9% below the peak at ff_70c. The shaping time was cut by
   5% and the hold moved to 39 to 40 clocks; the held value is within 2.3% of the peak at every
   corner.

Whole-channel runs too slow
   With the control logic as kit transistors a whole-channel run took 104 s of CPU for each
   microsecond, about 17 minutes for one conversion. The decks other than power now run the same
   gate netlist in Icarus inside d_cosim, with kit cells at transistor level on every pin.

Kit cell models in Icarus
   Icarus stops on the specify blocks of the kit's cell models, and without them the models'
   delayed_* wires are undriven and every output is unknown. flow/functional_cells.py writes a
   copy into build/ that assigns each delayed_* wire from its pin.

Co-simulation start
   d_cosim's outputs are 0 at the operating point, so track and rd_en_b started low, the hold
   switch and the sink changed state in the first nanosecond, and the kick on the reference
   moved the shaper baseline by 30 mV for a microsecond. The wrapper now takes track and rd_en_b
   out inverted, through inverters at the pins, so the operating point holds the reset state.

Co-simulation does not restart
   A second transient after alterparam and reset found the Icarus simulation where the first
   had left it, and the logic never converted. Every whole-channel deck runs one transient; the
   transfer deck converts its five charges 10 us apart.

CSA baseline check on later events
   The check that voids a run when the CSA baseline is more than 20 mV from vref_csa fired at
   the 16 fC event, which follows 8 fC by 10 us while the CSA still carries its 16 us reset tail.
   The check is for a false operating point, so it now applies at the first trigger only.

Power deck stalled
   With a relative tolerance of 1e-3 and a 5 ns step limit the transistor-level power deck
   stopped with a time step too small on the clock. The step limit is 1 ns.

Bias, hold path and logic
-------------------------

Bias supply sensitivity
   The 4x devices of the beta multiplier sat at a far higher Vds than the diode, and these halo
   devices lose threshold with drain voltage, so the core current moved 8% over the supply range.
   A cascode now holds their drains near the diode's, about 1%.

Bias start-up too slow
   A noise capacitor on the mirror gate line held the mirror off and the injector was weak: 16.5
   us at tt with a 1 us ramp. The capacitor was removed and the injector widened, then a kick
   capacitor and a smaller detector brought the slow corner from 13 us to 6.5 us.

Hold switch resistance
   Switch fingers of 2.5 um raise the threshold (narrow width) and gave 6.2 kohm at ss_0c. Fingers
   of 5 um give 3.4 kohm.

Run-down slope
   The sink first sat at its knee with a short cascode and lost 2.2% of its current from 0.85 to
   0.3 V; a 6u/4u cascode and more self-bias voltage cut this to 0.3 to 0.5%.

Comparator delay and offset
   A 32 um^2 second-stage gate made the comparator's first output integrate slowly, 233 ns on the
   run-down ramp; a small second-stage device gives 50 to 74 ns. The load mirror sat near weak
   inversion and added as much offset as the pair (2 to 3.2 mV sigma); a W/L = 1/8 load and a
   4u/1u pair give 1.6 mV.

Logic size
   The first control, with its own hold timer, synthesised to 107 cells. One counter now times
   the hold delay, the gap and the run-down, and code is shown once done (83 cells).

Loose settings miscounted
   reltol = 1e-3 with a 5 ns step and KLU gave wrong counts in a transistor-level logic run.
   The power deck uses a 1 ns step with that tolerance, and the co-simulated decks were checked
   against 1e-4 (the same five codes at tt).

Corners, mismatch and the drawn core
------------------------------------

CSA cascode out of saturation hot
   The cascode xm3 took its gate from a long NMOS diode in strong inversion, and vref_csa was
   the Vgs of another NMOS diode. Hot, the weak-inversion cascode's Vgs fell faster than the
   diode's, so the fold node rose to 0.34 V while vref_csa fell with the NMOS threshold, and an
   operating point of the csa_loop netlist gave xm3 a Vds 43 mV below its Vdsat at ff_70c and
   41 mV below at ff, 1.08 V, 70 C. The cascode gate now comes from a quarter-size copy of xm3
   whose source sits on 270 kohm carrying 1 uA, so the fold node follows the bias current, and
   vref_csa is 0.5 uA through 880 kohm of rppd, which rises with temperature as the saturation
   voltages do. The PMOS load cascode gets the same replica from vdd. In the same operating
   point xm3 keeps 52 to 90 mV above its Vdsat at the four corners and the five crossings
   (schematic), and the 8 fC held amplitude sits within 0.26 LSB of the line from 0 to 16 fC.

Pole-zero replica over mismatch
   The replica that cancels the reset's tail was one draw each of a small pair, a 1 um2 PMOS
   mirror and a 12x tail beside a single 8 um2 tail device. Over 20 samples at ss_0c a 16 fC
   event left the shaper output between -2.3 and 4.8 LSB at the hold instant of an event 10 us
   later (sigma 1.5 LSB), where the row allows 0.5 LSB. A run with one device changed by 5% at
   a time showed the mirror (12.6 LSB for 100%) and the tail ratio (14 LSB for 100%) as the
   main causes. Three attempts followed, listed in signoff/pending with their figures. The
   mirror is now a PMOS common-gate fold with no gain error, the tail and its replica share a
   1u/128u unit (4 and 24 units, 512 um2 for the main tail), and the replica ratio is six, so
   C1 is 1.6 pF. The sigma fell to about 0.25 LSB, but the shaper's own tail (its x e^-x term
   at G = 23) leaves about 0.5 LSB at 11 us when the RC product is 20% long, so 10 us still
   fails at the slow corners. Events 20 us apart hold in every sample; the stated minimum event
   spacing is now 20 us.

Narrow unit in the tail mirror
   A first attempt at larger tail devices drew them 4u/32u at the W/L of the old 1u/8u unit.
   The wider device has no narrow-width rise of threshold, so its diode sat at a Vgs of 11 to
   38 mV, below saturation, and the tail carried 4.7 nA instead of 2 nA at ff_70c. The unit is
   now 1u/128u, whose diode sits at 65 to 150 mV.

Fold starved at the fast hot corners
   The fold's standing current first came from a mirror of the bias chain with a 1u/88u
   device, while the replica tail came from the 4u/32u unit. The two follow the corners
   differently, and at ff, 1.08 V, 70 C the replica's xmr1 took more than the fold's source,
   which left the common-gate device off. The fold's source is now ten units of the PMOS that
   also feeds the tail diode, 1.2 to 1.6 times the replica tail at every corner.

DC left on pz by the fold
   The fold's standing current is taken out of pz again by an NMOS sink. Made from the bias
   chain's 1u/8u units, the sink differed from the source by 25%, because the units saw drain
   voltages 0.6 V apart, and the 6 nA left over moved pz by 3 mV, which the amplifier's gain of
   23 puts beyond the holder's trim range. The sink's diode is now fed through a copy of the
   fold unit and a copy of the common-gate device, so each unit sees the drain voltage of its
   counterpart; 0.1 to 2 nA remains over the corners and crossings (schematic).

CSA loop gain lost to the replica's gates
   Matching the replica pair with 12 units of 1u/33u hung 0.5 pF of gate on the CSA output,
   and the loop gain at 1 MHz with 20 pF fell from 10.8 dB to 4.7 dB at tt (csa_loop,
   schematic), the failure the review's case M3 describes. The main pair is 1u/33u and the
   replica's units 0.3u/10u again, which gives 10.3 dB; the pair's offset costs less than the
   tail ratio.

Pole-zero ratio retuned
   Each change of the replica or of the CSA's load moved the residual tail at 10 us by up to
   1.3 LSB at tt, because the exact replica no longer hid a mirror loss. C1 and R1 were set by
   simulation for a tail near zero at tt 10 us after 16 fC, with R1 C1 kept, and R1 to R3
   were shortened by 2% so that the held value stays within 2.5% of the peak at ss_70c.

vref_sh coupled to the shaper's output in the layout
   The shaper's first layout ran the vref track between the hts and fb tracks of one channel,
   5.6 fF from fb, and on the extracted core vref_sh moved by 0.25 mV during a 16 fC pulse
   (peaking at tt, row vref_sh_quiet at most 0.1 mV). The track order now puts vref between
   refb and vss, and the row reads 0.07 mV at tt on the extracted core.

Extracted core too slow to simulate
   Magic's netlist of the core holds every MOS finger and capacitor unit as a device, every
   rppd segment as a device, and every rppd body as a floating net. The peaking deck took 2 min
   instead of 18 s and the whole-channel decks 2.5 times as long, beyond CI's time. The reduced
   netlist (layout/reduce_extracted.py) drops the floating bodies, joins series segments into
   three sections and merges parallel devices. On the peaking, enc, csa_loop and shaper_loop
   benches at tt its figures lie within 0.2% (0.4 degree of phase margin) of the full
   extraction's, and convert8 reads the same code.

Magic runs that reuse an old cell
   Magic exits with 0 when a layout script fails, and a second run loaded the .mag that the
   first had saved, whose generated subcells were never written, so the GDS was stale or
   empty. The scripts delete their own .mag before loading, and the Makefile runs Magic in an
   empty folder and stops when its log shows an error or no GDS comes out.

Noise analysis from a plain operating point
   enc's .noise converged only after the transient had left its state; from an operating point
   alone it stopped with too many iterations. The deck now gives nodesets for the twelve slow
   nodes of the front end, runs the operating point and the noise first, and voids the run when
   the transient's baselines differ from that operating point by more than 1 mV.

Over-range recovery at ff_70c
   In the over-range run (make overrange) the shaper output still sits 6.6 mV below its
   baseline 19 us after 100 fC at ff_70c, flat from 10 us on, and 8 fC events 20 and 30 us
   after it read 105 against 107 for a lone event. The offset is flat over 9 us, so it comes
   from a node far slower than the shaping: the holder's integrator or the reset's filt node,
   which both see a 100 fC event for several microseconds. The run did not save those nodes,
   so the cause was not settled and the failure is not mended; it stood in signoff/pending. At
   ss_0c the output is back within half a step after about 19 us.
   A scratch run of the front end's recovery deck at ff_70c later saved the CSA output and the
   reset's filt node: the clipped CSA output falls linearly at the reset's full tail current for about
   40 us after 100 fC, and the shaper's offset lasts as long as that ramp, which points at the
   replica's tracking of the saturated reset. Recovery to one step is 31 us at tt and ff_70c
   (make recovery).
   The design was not changed; the datasheet asks for 40 us after an over-range event.

CSA loop gain against a larger C1
   To bring the ENC under 550 e the replica ratio was doubled to 12.4, with C1 at 3.2 pF and R1
   halved to 257 kohm. The ENC fell from 580 to 550 e at ff_70c, but the CSA's loop gain at
   1 MHz with 20 pF fell from 7.9 to 4.9 dB at ff_70c and to 6.25 dB at tt (csa_loop, extracted
   core), where its row asks for 6 dB. Above the CR corner R1 is the CSA's main load, so that
   gain follows R1 rather than C1. The ratio is now 9.3 with C1 at 2.4 pF and R1 at 343 kohm,
   which leaves 6.3 dB at ff_70c. The last 10 e came from the fold: its standing current was cut
   from 1.6 times the replica tail to about the tail (8 e at ff_70c, schematic), and the filters
   on its reference lines grew from 4.7 to 7 pF (1 e).

Over-range figure apart at the slow corners
   With the ratio at 12.4 the front end read 0.70 LSB at ss_70c and -0.20 LSB at ss_0c 20 us
   after 100 fC (overrange_recovery, extracted core), too far apart for one ratio to bring both
   within 0.5 LSB. The CSA's input moved 54 uV while the output fell 49 mV at ss_70c, against
   24 uV for 35 mV at ss_0c, so the input's capacitance took a few percent more of the reset
   current hot. The output sits near vdd there and the load cascode was close to its triode
   edge. xrp, which sets the load source's drop, went from 320 to 192 kohm, which took ss_70c to
   0.58 LSB. Lengthening the NMOS cascode to 2 um (schematic) barely changed the input's
   movement and was not kept. The common-gate bias first set fr 25 to 42 mV above in, and the
   two corners read 0.99 LSB apart (extracted core). With fr 18 to 54 mV below in they read
   0.64 LSB apart, most likely because xmr8 then keeps its headroom at ss_70c when xmr9 takes
   the whole fold current. The four corners now read -0.30 to 0.34 LSB.

Error model, its bench and the logic
------------------------------------

These come from the model bench at one corner (extracted core) and the logic's own runs.

Model five codes low
   The first model read 111 for 8 fC at tt against 116 on the transistors. The run-down fit
   returned the line's value at the start of its window, 100 ns after the sink's start, and the
   bench took it as the value at the start, so the step as the sink is switched in read -10.9 mV
   instead of -1.0 mV. The line is now carried back to the sink's start, and the model agrees
   within one code at every corner.

Kit models missing in the model's decks
   The model bench wrote its own .spiceinit into its run folder, which ngspice read in place of
   signoff's, so the kit's OSDI models were never loaded and the first deck stopped. The decks
   now set their wrdata options themselves and the bench fails when SPICE_USERINIT_DIR is unset.

A run-down unit left out went unseen by the span
   With one of the two sink units removed, the model's codes nearly double, but 16 fC saturates
   at 255, so the span from 0 fC (51) to 255 was 204 codes and inside the row's limits at ss_0c.
   The model now also gives its overflow flag for 16 fC, and the fault is caught by
   model_no_overflow at every corner.

Co-simulation path lowercased
   CI's clean clone in a folder with capitals in its name failed the model bench: ngspice
   lowercases the d_cosim model's sim_args, so Icarus found no achrun_ctrl.vvp, the logic never
   ran and the code reader found no done. The bench links the logic into its run folder under a
   lowercase name, and now also fails on ngspice's unable-to-open and mismatched-count messages.

Power-up run stopped in the strip's diode
   The front end's power-up run to 60 ms stopped on a too-small time step between 0.3 and 6 ms,
   in the strip's leakage diode or at the supply node, at one corner or another for every
   setting of tolerance and step tried. The recovery deck now models the leakage as a 0.2 nA
   source and drives the supply without series resistance, and it runs at every corner.

Counter comment
   The logic testbench showed that the settling gap does not restart the counter from 0, as
   the RTL's comment said; it runs on from 37 to 38, which still gives two clocks. The comment
   was corrected and the logic is unchanged.

Tail at ss, 1.32 V, 0 C
   In the crossing runs one sample of 20 left -0.60 LSB at the hold instant 20 us after 16 fC
   at ss, 1.32 V, 0 C (tail bench, extracted core). A scratch run of that sample showed the CSA
   output still falling at about 1.9 mV/us 21 us after the charge, the shaper output 1.2 mV low,
   pz flat and the reset's filt node still moving. Three attempts were run at that crossing, 20
   samples each. First, the reset's bias current (ib_fb, set by xp6 in achrun_bias) at 0.75,
   1.5, 2 and 3 times its 100 nA: the worst sample read -0.64, -0.61, -0.68 and -1.05 LSB.
   Second, the shaper's bias (xp4) at 0.75 and 1.25 times: -0.58 and -0.61 LSB. Third, the
   replica pair xmr1 and xmr2 at four times the area and the same W/L, on the schematic core
   because the feedback would need redrawing: -0.95 LSB, the same as the schematic core as it
   is, which misses by more than the extracted core because C1 was tuned on the extraction. None
   came within 0.5 LSB, so nothing was kept and the case stays in signoff/pending.

Review of the built channel
---------------------------

These come from block runs at one corner while mending the review's cases V1 to V5 and A1 to A4,
on the extracted core unless a note says otherwise.

Filter capacitor leaking at the fast hot corner
   The first filter on the CSA's load mirror gate (1 Mohm with an NMOS capacitor to vss) leaked
   173 nA through the capacitor's gate at ff_70c, which pulled the load's gate away and put the
   ENC at 957 e. The capacitor is a PMOS to vdd (about 16 pF), whose gate sits near its source.
   For the same reason the fold sink's filter resistor xrb1 was not made longer: xcb1's own gate
   leakage through it already lowers vbn by 7 mV at tt and 26 mV at ff_70c, so its capacitor was
   doubled instead.

Replica off its ratio in the clipped ramp
   After 100 fC the shaper output sat 2.9 mV low at tt and 6.4 mV low at ff_70c 20 us later
   (overrange_recovery). The replica pair ran at half the reset pair's current density, so it
   split its tail more steeply, and C1 had been tuned to the ratio of 6.15 that this gives on a
   16 fC tail. In the clipped ramp both pairs are fully switched and the ratio falls to the tail
   ratio, about 2% under C1/Cf. The common gate of the fold also sat on vref_csa, which left the
   replica's drain 177 mV below the reset pair's at ff_70c and 158 mV above it at ss_0c, and the
   pair's split moves about 9% of its tail per volt of drain. The replica pair is now six units of
   the reset pair's W/L, the common gate has its own diode stack that keeps the drain within
   30 mV of the CSA input, and the ratio is set by the replica tail's width.

Run-down stack below saturation
   The reference's cascodes sat 60 mV below their Vdsat at ff_70c and the sink units 12 to 24 mV
   above it, with the hold node at 0.30 V (rundown_margin, schematic). With the hold node there the
   stack has 0.296 V, and at 70 C a unit's and a cascode's Vdsat add to about 0.25 V even in weak
   inversion. A longer xrcas only took margin from the reference cascode (attempt 1, -30 mV at
   best), weak-inversion units lowered the mirror gate under the cascode's drain (attempt 2,
   -66 mV), and a wide-swing bias on short units met the row but let the sink current move 0.5 to
   0.8% over the run-down (attempt 3). The sink's tail is now held at vth/2 by an amplifier on the
   cascode gate, with a second one for the reference (attempt 4): 22.6 mV at the worst corner, and
   the sink current moves under 0.1% over the run-down. The four patches and runs are in
   doc/attempts and doc/record/attempts.

Model agreement passing broken models
   model_agreement compared only the 8 fC code, within 3 LSB, and passed with the curvature term
   times five, the comparator delay left out, or the comparator offset's or start step's sign
   flipped. The model bench now also reads the channel's own run-down at 8 fC, where the hold
   node stands as the sink starts and as the comparator falls, and the count between, each
   against the model's (model_start_level, model_fall_level, model_count). Each break fails one
   of them at two to four corners (corners/model_breaks.sh, doc/record/model_breaks.md); the
   start step's sign fails at the two slow corners only, where the step is about 1 mV.

Over-range and the 20 us tail at the slow corners after the holder's gate
   CI's run of commit 2307c50 failed two rows: the shaper output 20 us after 100 fC sat 0.61 LSB
   high at ss_70c (overrange_recovery), and two of 40 mismatch samples lay outside 0.5 LSB at the
   hold instant 20 us after 16 fC, the worst 0.54 LSB at ss_0c (event_spacing_mismatch_20us). C1 had been made
   1.8% larger for the gated holder with the figures at tt, which put the replica's current a
   little over the reset's at the slow corners. The replica's tail units went from 1.03 to
   1.02 um wide (1% less replica current). In a whole run of commit 6ff1a2c here the over-range
   figure is -0.24, -0.40, +0.17 and -0.23 LSB at tt, ss_0c, ss_70c and ff_70c, and the 20 us
   tail -0.42 to 0.40 LSB over the 40 samples; ENC, peaking and the held amplitude did not move.

Pedestal run on an unsettled operating point
   In the same run one mismatch sample of 20 at ss_0c and 1.08 V read a pedestal of -19.8 LSB
   against 23 to 25 for the others, and lv_pedestal_sigma failed at 9.9 LSB. ngspice's op had
   fallen back to its transient op and stopped with the holder's vh at 0 V and the shaper
   output 101 mV below vref_sh, which is no equilibrium: a transient from that point brings vh
   back to 0.392 V and the shaper output to 0.3545 V within 200 us. The pedestal bench now has
   a nodeset of 0.42 V on vh, as it has on the slow input and filter nodes, and the same sample
   then reads 25.4 LSB from its own op.

Channel power above the quieter front end's aim
   The quieter front end was to keep the channel at or under the 177.7 uW that it took at tt.
   Its analog part did, 159.0 against 160.4 uW, but the logic rose from 17.4 to 29.8 uW with the
   ten flip-flops that hold the baseline holder off for 400 clocks after each trigger, which the
   train of full-scale events needs, so the channel takes 188.8 uW (power, CI's run). The
   specification's 240 uW holds. A gate clocked more slowly has not been tried; the figure stands
   in signoff/pending.

ENC at the fast crossing with slow passives
   make crossings on commit 8387408 gave 565 e at ff transistors, slow rppd and cmim, 1.08 V and
   70 C, against the 550 e of enc_quiet, which holds at CI's four corners (at most 549 e at
   ff_70c). No breakdown has been run at that crossing, so its cause is not yet known; the
   crossing's peaking time, 1.20 us against 0.82 us at ff_70c, shows its longer shaping. The
   specification's 900 e and the 700 e stretch goal hold
   there; no attempt at this crossing has been run, and it stands in signoff/pending.

Power run past its time-out
   A clean-clone run of .ci/run on commit 1a15837 here ended the power bench at signoff's
   default limit of 30 minutes for one run, with trial runs of the same deck and a model run
   beside it, so the power row had no value and the spec check erred. The deck runs the logic
   as kit transistors and takes 26 to 31 minutes of one core; its time is set
   by the logic's clock edges, and a looser tolerance, the trapezoidal method, a larger largest
   step and the KLU solver each left it within 5% (design note, Simulation time and
   co-simulation). The power bench now has a limit of 60 minutes (minutes = 60); in CI's run of
   commit bc2cb19 it took 31 minutes.

vref_sh's movement left unjudged
   Once its lines were filtered, vref_sh moved by about 2 uV during a 16 fC pulse, and in make
   crossings on commit 8387408 signoff left vref_sh_quiet unjudged at four crossings, taking
   0.0017 mV for a figure printed without its unit. The peaking bench prints it in mV, which the
   channel's configuration now states (as_printed); Corners, crossings and recorded runs gives
   the printed figures.

Benches
-------

Charge pulse above its stated charge
   Every charge source of the benches and of the model's decks was a current pulse with 1 ns
   edges and a 20 ns top at the charge over 20 ns. Its area is 21/20 of the charge, so every
   run put 5% more charge into the strip than it named (8.4 fC for 8 fC). The model fitted its
   held gain to runs with the same pulse and was compared with a channel run that used it too,
   so model_agreement passed, while the whole channel given exactly 8 fC read 110, 113, 112 and
   102 codes at tt, ss_0c, ss_70c and ff_70c against the model's 114, 118, 116 and 106. Every
   gain and code that the documents gave for a stated charge was about 5% high, and every ENC,
   which divides the noise by that gain, about 5% low. No test looked at the charge that a
   source delivers. Every deck now instantiates one pulse, charge_pulse in bench/charge.spice,
   whose height is the charge over the pulse's area, and tests/test_charge_pulse.py integrates
   the first pulse of every charge source in the decks against the charge that it names (1.050
   before the change, 1.000 after). With the true charge the peaking bench's 8 fC peak at tt fell
   from 221.9 to 211.4 mV, the model and the transistors read 110 codes for 8 fC at tt, and the
   quieter front end's ENC came to 560 e at ss_70c and 576 e at ff_70c, over its 550 e aim, so
   enc_quiet went onto signoff/pending (enc, extracted core, CI's run of commit a1b6bd5). Every
   row of the specification still holds at every corner. Figures that the design review, these
   notes, the design note and the records of earlier attempts give from runs before this change
   were made with the old pulse, so those given for a charge read about 5% high and those given
   as an ENC about 5% low.

Layout rules
------------

The first two come from the drawn core's GDS: the kit's KLayout deck, signoff's drc and a
one-off measure with KLayout's Python module, not kept in the project. The third comes from CI's
run and make crossings on the extracted core.

NMOS of the feedback far from a substrate tie
   LU.b asks that every part of N+ Activ outside NWell lie within 20 um of a substrate tie. The
   feedback's tail array, 46 rows of 1u/128u units between taps 90 um apart and 64 um from the
   side taps at its middle, and the upper five rows of the fold sink column broke it in 34
   places. The kit's deck flags an active area only where none of it comes near a tie, and the
   ends of these long units reach the rail's tap, so the deck and signoff's drc passed. The tail
   array now holds a tie row in each half, placed mirror-symmetric, and the sink column a tie
   row above its top dummy. The measure of each part's distance to the nearest tie finds none
   beyond 20 um, and the feedback is 4 um taller (144 x 192 um).

Wide drain line beside a gate line in the shaper
   M1.e asks for 0.22 um of space beside a Metal1 line wider than 0.3 um where the two run side
   by side for more than 1 um. The drain line of the middle copy of the xmb5 stack was 0.36 um
   wide and ran 1.2 um beside the gate line and its via pad, 0.185 to 0.21 um away. The deck
   judges each pair of edges on its own (0.29 and 0.9 um long), so it passed. The line is now
   0.3 um wide, 0.215 um from the pad and 0.24 um from the gate line.

Mismatch samples moved by the redrawn tail array
   With the tie rows drawn, Magic's netlist of the feedback lists its devices in another order (the
   tail array's units also took new row numbers in their names), so each of CI's fixed mismatch
   samples puts its draws on other devices. CI's run of commit 6d220c9 then read the tail 20 us
   after a 16 fC event at -0.55 LSB in one sample of 40 (ss_0c sample 13;
   event_spacing_mismatch_20us, at least -0.5 LSB), where the former order had given -0.38 to 0.38
   LSB, and the 10 us row's worst sample went from 0.89 to 0.99 LSB. make crossings on the same
   commit read -0.54 LSB in one sample of 20 at ss, 1.32 V, 0 C. A tail run of 20 samples at ss_0c,
   on the new extraction with its devices put back in the former order, read -0.39 to 0.38 LSB, so
   the tie rows themselves move the figure by under 0.01 LSB, and the misses are draws of the same
   spread that the former order had not made. No change to the design has been tried for them yet;
   both are listed in signoff/pending with their figures. That tail run and the script that
   reordered the netlist were made while mending the layout and are not kept in the project.
