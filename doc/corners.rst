Corners, crossings and recorded runs
====================================

The locked corners (tt, ss_0c, ss_70c, ff_70c) are CI's. Four runs that are too long for CI are
make targets, recorded here with every figure, failures too: the channel's benches at the
crossings of the specification's ranges, the pedestal over 200 mismatch samples, an over-range
event on the whole channel, and the front end's recovery from 100 fC and from power-up. All of
them simulate the extracted core. The full records, written by the make targets, are
doc/record/crossings.md, doc/record/pedestal200.md, doc/record/overrange.md and
doc/record/recovery.md.

Crossings
---------

``make -j8 crossings`` runs corners/crossings.toml, which includes the channel's configuration
and adds five corners. It runs each block's short benches at every crossing, and transfer at the
two crossings that the block benches show worst.

.. list-table::
   :header-rows: 1

   * - crossing
     - transistors
     - rppd and cmim
     - supply
     - temperature
   * - ss_fastrc_0c
     - ss
     - bcs
     - 1.08 V
     - 0 C
   * - ff_slowrc_70c_1v08
     - ff
     - wcs
     - 1.08 V
     - 70 C
   * - ss_0c_1v32
     - ss
     - wcs
     - 1.32 V
     - 0 C
   * - fs_0c_1v08
     - fs
     - typical
     - 1.08 V
     - 0 C
   * - sf_70c_1v08
     - sf
     - typical
     - 1.08 V
     - 70 C

The run of commit 6d220c9 gave these figures (doc/record/crossings.md, extracted core; worst over
a row's strips, supply ramps or samples). A figure that misses its row is marked with an
asterisk. corners/tables.py writes this table and the two below from the records.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 12 6

   * - row (limit)
     - ss_fastrc_0c
     - ff_slowrc_70c_1v08
     - ss_0c_1v32
     - fs_0c_1v08
     - sf_70c_1v08
     - unit
   * - csa_phase_margin (at least 55)
     - 83.0
     - 81.9
     - 81.1
     - 81.8
     - 83.2
     - deg
   * - csa_cascode_margin (at least 0)
     - 88.0
     - 141.8
     - 73.7
     - 84.0
     - 103.2
     - mV
   * - csa_loop_gain_1mhz (at least 6)
     - 6.91
     - 6.59
     - 8.20
     - 7.31
     - 7.23
     - dB
   * - shaper_phase_margin (at least 55)
     - 64.3
     - 65.0
     - 64.1
     - 64.2
     - 65.4
     - deg
   * - peaking_time (at least 0.7, at most 1.3)
     - 0.831
     - 1.199
     - 1.168
     - 0.992
     - 1.002
     - us
   * - vref_sh_quiet (at most 0.1)
     - 0.0055
     - 0.0016
     - 0.0018
     - 0.0019
     - 0.0019
     - mV
   * - held_linearity_8fc (at least -0.5, at most 0.5)
     - -0.011
     - -0.164
     - -0.021
     - -0.111
     - -0.405
     - LSB
   * - enc (at most 900)
     - 481
     - 593
     - 494
     - 490
     - 554
     - e
   * - enc_quiet (at most 550)
     - 481
     - 593 *
     - 494
     - 490
     - 554 *
     - e
   * - lv_pedestal_sigma, 20 samples (at most 2)
     - 0.70
     - 0.80
     - 0.85
     - 0.72
     - 0.78
     - LSB
   * - hold_droop (at most 0.5)
     - 0.0009
     - 0.0353
     - 0.0014
     - 0.0045
     - 0.0202
     - LSB
   * - bias_startup (at most 20)
     - 5.34
     - 6.13
     - 4.62
     - 4.44
     - 6.11
     - us
   * - event_spacing_mismatch, 10 us, 20 samples (at least -0.5, at most 0.5)
     - 0.76 *
     - -0.65 *
     - 0.98 *
     - -0.68 *
     - 0.63 *
     - LSB
   * - event_spacing_mismatch_20us, 20 samples (at least -0.5, at most 0.5)
     - 0.43
     - -0.36
     - -0.54 *
     - 0.34
     - 0.38
     - LSB

The block benches show ss_fastrc_0c (earliest peak, largest step) and ff_slowrc_70c_1v08 (latest
peak, highest ENC) as the crossings that bear most on the conversion, so the whole channel
converts at those two:

.. list-table::
   :header-rows: 1

   * - crossing
     - 0 fC
     - 2 fC
     - 4 fC
     - 8 fC
     - 16 fC
     - span
     - overflow
   * - ss_fastrc_0c
     - 20
     - 41
     - 61
     - 103
     - 185
     - 165
     - 0
   * - ff_slowrc_70c_1v08
     - 27
     - 48
     - 69
     - 112
     - 197
     - 170
     - 0

Every transfer row holds at both.

Three rows fail at the crossings:

- The tail 10 us after a 16 fC event misses at every crossing, as it does at the slow locked
  corners, for the reasons in the design note; the row is listed in signoff/pending.
- The tail 20 us after a 16 fC event, the stated minimum spacing, reads -0.54 LSB in one sample
  of 20 at ss, 1.32 V, 0 C, the others within -0.45 to 0.42 LSB. It misses in one sample of 40
  at the locked corner ss_0c too (-0.55 LSB, CI's run). Both are listed in signoff/pending
  (Design failures, Mismatch samples moved by the redrawn tail array).
- The quieter front end's ENC, whose aim is 550 e, is 593 e at ff transistors with slow
  passives, 1.08 V and 70 C, where the longer R C of the shaper and the slower reset both add
  noise, and 554 e at sf, 1.08 V and 70 C. It also misses at the locked corners ss_70c and
  ff_70c. The specification's 900 e and its stretch goal of 700 e hold everywhere. Each miss is
  listed in signoff/pending with its figure.

An earlier run of commit 5332fca found one sample of 20 at -0.60 LSB 20 us after 16 fC at ss,
1.32 V, 0 C. The three attempts recorded at that crossing are kept in doc/record/attempts
(Design failures, Tail at ss, 1.32 V, 0 C); none of them is part of the present design, whose
replica tail units are 1.02 um wide (Design failures, Over-range and the 20 us
tail at the slow corners after the holder's gate).

One case was found and mended in an earlier crossing run of the same benches: vref_sh moved by
0.1002 mV at ff_slowrc_70c_1v08, against 0.1 mV, through the shaper's vref track beside fb and
hts (Design failures). The row vref_sh_quiet, on the peaking bench, runs at every crossing and
every locked corner; it is now a few uV everywhere, and signoff judges it at every crossing.

Pedestal over 200 samples
-------------------------

``make pedestal-200`` runs the pedestal bench with 200 mismatch samples at ss_0c and ss_70c
(corners/pedestal200.toml). The pedestal is the baseline's distance from the comparator's DC trip
point in run-down steps; the synchroniser adds its count to the code. The run of commit 6d220c9
(doc/record/pedestal200.md, extracted core) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - sigma
     - mean
     - range of the 200 samples
     - sigma of the first 20 (CI's row)
   * - ss_0c
     - 0.96 LSB
     - 24.19 LSB
     - 21.47 to 26.79 LSB
     - 0.85 LSB
   * - ss_70c
     - 0.96 LSB
     - 24.25 LSB
     - 21.61 to 26.78 LSB
     - 0.88 LSB

The 200-sample sigma is under half the specification's 2 LSB, and the 20 samples of CI's row
give a sigma 8 to 11% lower. Every sample's operating point has the holder's vh between 0.28 and
0.49 V, so none stopped unsettled (Design failures, Pedestal run on an unsettled operating
point).

Over-range recovery
-------------------

``make overrange`` runs the whole channel (corners/overrange.toml) with a trigger every 10 us:
8 fC alone, no charge, 100 fC, no charge, then 8 fC 20 us after the 100 fC event (the minimum
event spacing) and 8 fC again 10 us later. Codes are read 9 us after each trigger. The run of
commit 6d220c9 (doc/record/overrange.md, extracted core) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - 8 fC alone
     - 0 fC
     - 100 fC
     - 0 fC, 10 us after
     - 8 fC, 20 us after
     - 8 fC, 30 us after
     - shaper within half a step after (us)
   * - tt
     - 110
     - 24
     - 255, ovf set
     - 24
     - 111
     - 111
     - 11.8
   * - ss_0c
     - 114
     - 29
     - 255, ovf set
     - 30
     - 114
     - 115
     - 11.9
   * - ss_70c
     - 113
     - 29
     - 255, ovf set
     - 31
     - 113
     - 114
     - 14.4
   * - ff_70c
     - 102
     - 20
     - 255, ovf set
     - 19
     - 102
     - 102
     - 14.7

100 fC reads 255 with ovf set at every corner, and the logic converts every later event, so no
state sticks. The 8 fC events 20 and 30 us after it read within one code of the lone one at
every corner (one code high at tt, the same at ff_70c, the same and one high at ss_0c and
ss_70c), which is the code's own quantisation; the front end's row overrange_recovery puts the
shaper output -0.37 to 0.03 LSB from its baseline at that hold instant (CI's run). The last column is the
last time after the 100 fC charge that the shaper output is more than half a nominal step
(1.25 mV) from its baseline. An earlier run of commit 5332fca read the later 8 fC events two
codes low at ff_70c (Design failures, Over-range recovery at ff_70c); the replica that follows
the clipped ramp mended it.

Recovery and power-up
---------------------

``make -j4 recovery`` runs bench/recovery.spice (corners/recovery.toml) at CI's four corners on
commit 6d220c9 (doc/record/recovery.md, extracted core). The front end tracks 100 fC from its
operating point for 420 us with the holder off for 10 us from the trigger, as the logic does,
then powers up from a 10 us supply ramp and runs for 60 ms. The strip's leakage is a 0.2 nA
source in this deck, because its diode stopped the power-up run (Design failures).

.. list-table::
   :header-rows: 1

   * - corner
     - shaper offset 10, 20, 30 and 50 us after 100 fC (mV)
     - recovery to one step (us)
     - power-up, shaper within one step (ms)
   * - tt
     - 1.4, -0.3, 0.3, 1.5
     - 9.6
     - 6.3
   * - ss_0c
     - 8.6, -0.8, -0.5, 0.2
     - 11.4
     - 8.9
   * - ss_70c
     - 10.9, -0.0, 0.3, 1.2
     - 12.2
     - 7.8
   * - ff_70c
     - -1.3, -0.1, 1.7, 0.9
     - 7.7
     - 4.0

The shaper output is back within one step (2.5 mV) of its baseline 7.7 to 12.2 us after 100 fC,
and at most 0.8 mV from it 20 us after, where the next event may come. Power-up settling is set
by the reset charging the strip node with its sub-nA current and then by the baseline holder,
and lies under 10 ms at every corner.
