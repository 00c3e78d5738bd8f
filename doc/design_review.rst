Design review
=============

The plan was reviewed before any design work by reading it against the specification and
working concrete cases through it: headroom, range, stability and start-up at the worst corner,
the logic's sequence, the budgets and the CPU time of the longest run. Each fault found had to
come with the case that shows it. A second reading of the plan added S1 and S2, and a reading of
the first landed channel (its cells, benches and CI run, with block runs at one corner) added M1
to M4. A reading of the whole built channel (its netlists, operating points, noise and
waveforms, its layout and extraction, its verification and documents) added V1 to V5 and A1 to
A4, and the review of the second peaking time's plan added F4, which bears on the 1 us mode too.
The table keeps the result; where a covering run is not built yet, the item stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - The shaper is non-inverting, so its PMOS pair carries the CR output as common mode. With a
       small Cf the 16 fC step lifted the pair's inputs above their ceiling at ss, 1.08 V, 0 C,
       and the large codes clipped.
     - high
     - Cf = 250 fF keeps the step to 64 mV; the pair runs in weak inversion with its wells on
       its common source.
     - transfer at ss_0c and ss_70c; peaking prints shaper_tail_margin_mv, the pair tail's Vds
       less its Vdsat at 16 fC
   * - R2
     - Taking G/e as the peak put it at 0.53 to 0.6 us at ff_70c, so a fixed sample instant fell
       on the falling edge, 6 to 12% low and dependent on the trigger's phase.
     - high
     - The peak of e^-x (1 + (G-1) x) is at x = (G-2)/(G-1); the hold delay (39 to 40 clocks) is
       set from the peak measured at the hold node.
     - peaking_time at every corner; peaking prints tpeak_us and held_vs_peak_pct (within 2.5%)
   * - R3
     - A strip diode set for 0.2 nA at 27 C follows ngspice's temperature law to 65 nA at 70 C,
       which the reset cannot take, and to 2 pA at 0 C.
     - high
     - The strip's diode runs at a pinned 27 C in bench/strip.spice.
     - tests/test_strip.py (0.2 nA within 5% at 0, 27 and 70 C); enc prints strip_current_na
   * - R4
     - Gate tunnelling at ff, 1.32 V, 70 C through an on-state dummy or a large comparator gate
       on the hold node exceeds the droop limit.
     - high
     - No gate that is on during the hold sits on the hold node; the comparator's hold-side
       gate is 4 um^2; I_rd and C_hold are 400 nA and 4 pF.
     - hold_droop at ff_70c; droop prints hold_current_low_pa
   * - R5
     - With a small Cf, a reset slow enough for the shaping cannot take 0.2 nA without a large
       baseline shift, and a low tail at a corner saturates the CSA.
     - medium
     - Cf = 250 fF with a Krummenacher tail of about 1.5 nA; its reset tail is cancelled by a 12x
       replica of the reset current into the shaper's input (the pole-zero network).
     - peaking prints tau_f_us and csa_shift_mv; event_spacing
   * - R6
     - The pedestal sigma budget, judged over 20 seeds, left out the sink mirror, and the shaper
       gain multiplies the amplifier's offset.
     - medium
     - A slow baseline holder removes the amplifier's offset, so only the holder's own reaches
       the pedestal.
     - lv_pedestal_sigma at ss_0c and ss_70c; make pedestal-200 (doc/corners.rst)
   * - R7
     - At ss, 1.08 V, 0 C both halves of the CMOS switch are near threshold mid-range, and a
       sample on a slope lags by a level-dependent amount.
     - medium
     - The sample is taken at the peak, and the switch is sized for R_on C_hold under 25 ns from
       0.3 to 0.85 V.
     - droop prints ron_max_kohm and ron_tau_ns; transfer at ss_0c
   * - R8
     - The sub-nA reset makes power-up take milliseconds, so a whole-channel deck rests on its
       operating point; a failed one silently becomes a transient one and saturates the CSA.
     - medium
     - Whole-channel decks hold rst_n low from t = 0, give nodesets for the CSA input and the
       reset's filter node, and void the run when the CSA baseline at the first trigger is more
       than 20 mV from vref_csa.
     - transfer and convert8 print the CSA baseline; make overrange at ss_0c and ff_70c
       (doc/corners.rst)
   * - S1
     - vref_sh is only 1 uA through 50 kohm, so a shaper that returns R1 and R3 to it moves it
       with about half of the signal, which cuts the gain at the sample and moves the peak. It
       held: with R1 and R3 on vref_sh, a copy of the peaking deck gave 300 mV at 1.33 us for
       16 fC, against 449 mV at 1.00 us with the buffer, and vref_sh moved by 29 mV.
     - high
     - R1 and R3 return to a unity-gain buffer of vref_sh inside the shaper (1 uA tail, 4 uA
       output); the holder keeps the unbuffered node as its reference, and its pair's wells sit
       on vdd so that the output pulse does not couple into it. The peaking, enc and pedestal
       benches include achrun_ref.
     - vref_sh_quiet (project row): movement of vref_sh during a 16 fC pulse, after its first
       300 ns
   * - S2
     - The CSA's reset decays with tau_f of about 20 us, which the CR differentiates into an
       undershoot of tens of millivolts that outlasts a conversion, so the next event reads 14 to
       18 codes low. It held: without the replica's current, the same copy of the peaking deck
       left the shaper output 39 mV (16 LSB) low 10 us after 16 fC, against 0.35 mV with it.
     - high
     - The pole-zero network is unconditional (the 12x reset replica). The minimum event spacing
       is 10 us, set by the shaper's own tail and the holder's response to the pulse.
     - event_spacing (project row): 16 fC, then 0 fC and 8 fC each 10 us later; transfer
       converts its five charges 10 us apart
   * - M1
     - The 10 us event spacing rests on the pole-zero replica, whose devices and the reset pair
       were single mismatch draws. It held: over 20 samples at ss_0c a 16 fC event left -2.3 to
       4.8 LSB at the next event's hold instant 10 us later.
     - medium
     - The replica drains through a common-gate fold instead of a mirror, its tail shares a
       large unit with the reset's tail (ratio six), and the pair is larger. At 10 us the slow
       corners still miss, mainly from the shaper's own tail, so the stated minimum event
       spacing is 20 us. There one of 40 samples at ss_0c (-0.55 LSB) and one of 20 at ss,
       1.32 V, 0 C (-0.54 LSB) miss 0.5 LSB; both are listed in signoff/pending, with no change
       to the design tried for them yet.
     - event_spacing_mismatch (10 us, unmet and listed in signoff/pending with three attempts)
       and event_spacing_mismatch_20us, 20 samples at ss_0c and ss_70c (project rows)
   * - M2
     - The CSA cascode xm3 left saturation hot: 90 mV of Vds against 133 mV of Vdsat at ff_70c,
       and the 8 fC held amplitude 2.1 LSB below the line from 0 to 16 fC.
     - medium
     - The cascode gate comes from a quarter-size replica of xm3 on a resistor carrying a copy
       of the bias current, and vref_csa is a resistor drop that rises with temperature.
     - csa_cascode_margin (csa_loop, every corner) and held_linearity_8fc (peaking, every
       corner), project rows
   * - M3
     - csa_loop printed only the phase margin, which passes a CSA whose loop gain has
       collapsed.
     - low
     - csa_loop prints the loop gain at 1 MHz. The case arose in this work: a larger replica
       pair cut it to 4.7 dB with 20 pF, and the pair was made small again.
     - csa_loop_gain_1mhz, at least 6 dB with 2 pF and 20 pF at every corner (project row)
   * - M4
     - enc's noise analysis converged only from the state that its transient left.
     - low
     - Nodesets on the front end's slow nodes; the noise runs from a plain operating point,
       and the transient's baselines must lie within 1 mV of it.
     - enc at every corner
   * - V1
     - The datasheet asked for 40 us after an over-range event, but no run showed it: at ff_70c
       the shaper output sat 2.8 mV low 30 us after 100 fC and 2.4 mV (0.9 LSB) low at 50 us,
       and 8 fC events after it read 105 against 107. The item had been taken off
       signoff/pending.
     - high
     - Mended with A1 and F4, so that an event 20 us after 100 fC reads as a lone one.
     - overrange_recovery (project row, front end, every corner); make overrange at four
       corners (doc/record/overrange.md)
   * - A1
     - While the CSA is clipped after 100 fC, the pole-zero replica fell about 1.5% short of the
       reset current for the whole 40 to 50 us ramp, and the holder integrated the clipped
       pulse. The replica pair ran at half the reset pair's current density, and the fold's
       common gate sat on vref_csa, so the replica's drain was up to 177 mV away from the reset
       pair's.
     - medium
     - The replica pair runs at the reset pair's density, the common gate has its own bias stack
       that keeps the replica's drain near the CSA input, the ratio is set by the replica tail's
       width, and the holder is off for 10 us from each trigger (F4).
     - as V1
   * - A2
     - ENC was 674 e at ss_70c, of which about a quarter of the noise power was avoidable: the
       bias generator, the CSA's bias mirrors and its vbn filter resistor, the pz fold's source
       and sink, and R1.
     - medium
     - Filtered bias lines with larger capacitors (PMOS to vdd where a gate would leak), long
       units in the bias generator, an input device twice as wide, a quieter fold, and a replica
       ratio of 9.3 with C1 of 2.4 pF, which brings R1's share down. A ratio of 12 would have cost
       the CSA's loop gain. The induced gate noise of xmk4 is the same with the kit's
       non-quasi-static model (design note).
     - enc_quiet (project row, at most 550 e; 492 to 515 e at ss_0c and tt, but 560 and 576 e
       at ss_70c and ff_70c, and 593 and 554 e at the crossings ff_slowrc_70c_1v08 and
       sf_70c_1v08, each listed in signoff/pending); enc_breakdown and make enc-cdet for the
       datasheet. The channel's power rose to 188.8 uW at tt with the holder's gate
       (F4), against the aim of 177.7 uW, also listed in signoff/pending
   * - V2
     - model_agreement passed with a broken model: the curvature term times five, the comparator
       delay left out, or the comparator offset's or start step's sign flipped all stayed within
       3 LSB at 8 fC.
     - medium
     - The model bench reads the channel's own run-down at 8 fC and compares the hold node as the
       sink starts and as the comparator falls, and the count between, with the model's.
     - model_start_level, model_fall_level and model_count (project rows); each break fails at
       least one of them (doc/record/model_breaks.md)
   * - V3
     - The three attempts behind event_spacing_mismatch and crossing_spacing_ss_0c_1v32 had no
       patch or recorded run.
     - medium
     - Each attempt is a patch in doc/attempts with its run in doc/record/attempts, made by
       corners/record_attempt.sh on a clean copy of the commit that the patch names.
     - signoff/pending cites the records; event_spacing_mismatch lists them as out_of_reach
   * - A3
     - Hold is referred to vssa through C_hold while vth comes from outside, so a millivolt
       between vssa and vth's return moves the code.
     - medium
     - A steady offset is followed by vref_sh and the holder and moves the code by 0.0006 to
       0.0014 code per mV; an offset that changes after the hold instant moves it by 0.37 to 0.45 code
       per mV. The datasheet states both and asks for vth returned to vssa on its own line.
     - vth_return (bench for the datasheet, every corner, in make plots)
   * - A4
     - The run-down reference's cascodes sat 60 mV below saturation at ff_70c and the sink units
       only 12 to 24 mV above it, with the hold node at 0.30 V.
     - low
     - The sink's tail is held at vth/2 by an amplifier on the cascode gate, with weak-inversion
       units and a second amplifier for the reference (after three attempts that did not, or did
       at a cost in linearity).
     - rundown_margin (project row, at least 20 mV at every corner); doc/attempts and
       doc/record/attempts
   * - V4
     - peaking_time and code_from_bits accepted NaN samples.
     - low
     - Both refuse non-finite input.
     - tests/test_measure.py, a test each
   * - V5
     - The flow script's worst-slack and violation reading had no tests, a recovery or removal
       check of rst_n that read none was dropped silently, and four rows about the layout notes
       stood on signoff/pending with nothing failing under them.
     - low
     - The reading is in functions with tests (unequal values in both orders, missing and
       garbled reports); a missing check fails; the four rows left signoff/pending.
     - tests/test_logic_flow.py
   * - F4
     - Full-scale events every 20 us need about 1.0 nA from the reset on average, which the
       Krummenacher tail carries, but the holder slewed on every pulse and pulled back only
       with its small-signal gm: after 40 events the 41st read 5 LSB low.
     - high
     - The logic takes the holder off for 10 us from each accepted trigger (holder_en), and the
       holder's input sees the shaper output through two RC sections and a switch, so its gate
       keeps the baseline while it is off.
     - train_tail (project row, 41 events of 16 fC 20 us apart with the strip's leakage, every
       corner)
   * - Q1
     - Each bench's charge pulse delivered 21/20 of its stated charge, so gains and codes read 5%
       high, ENC 5% low, and the model agreed only under the same pulse.
     - high
     - One shared pulse sized to its charge.
     - tests/test_charge_pulse.py
