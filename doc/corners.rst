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

The run of commit 5332fca gave these figures (worst over a row's strips, supply ramps or
samples). A figure that misses its row is marked with an asterisk.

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
     - 83.1
     - 82.7
     - 81.9
     - 82.4
     - 83.7
     - deg
   * - csa_cascode_margin (at least 0)
     - 81.7
     - 90.3
     - 66.3
     - 65.3
     - 79.8
     - mV
   * - csa_loop_gain_1mhz (at least 6)
     - 8.28
     - 8.64
     - 9.30
     - 8.83
     - 8.68
     - dB
   * - shaper_phase_margin (at least 55)
     - 63.2
     - 63.8
     - 63.5
     - 63.3
     - 64.3
     - deg
   * - peaking_time (0.7 to 1.3)
     - 0.825
     - 1.182
     - 1.161
     - 0.984
     - 0.994
     - us
   * - vref_sh_quiet (at most 0.1)
     - 0.054
     - 0.079
     - 0.068
     - 0.067
     - 0.071
     - mV
   * - held_linearity_8fc (within 0.5)
     - -0.016
     - -0.220
     - -0.132
     - -0.144
     - -0.417
     - LSB
   * - enc (at most 900; stretch 700)
     - 570
     - 690
     - 594
     - 580
     - 656
     - e
   * - lv_pedestal_sigma, 20 samples (at most 2)
     - 0.72
     - 1.06
     - 0.89
     - 0.81
     - 0.84
     - LSB
   * - hold_droop (at most 0.5)
     - 0.0009
     - 0.035
     - 0.0014
     - 0.0045
     - 0.020
     - LSB
   * - bias_startup (at most 20)
     - 4.96
     - 6.61
     - 3.63
     - 4.92
     - 6.00
     - us
   * - event_spacing_mismatch, 10 us, 20 samples (within 0.5)
     - 0.86 *
     - 0.80 *
     - 0.73 *
     - 0.83 *
     - 0.69 *
     - LSB
   * - event_spacing_mismatch_20us, 20 samples (within 0.5)
     - 0.30
     - -0.46
     - -0.60 *
     - -0.33
     - -0.27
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
     - 42
     - 64
     - 108
     - 195
     - 175
     - 0
   * - ff_slowrc_70c_1v08
     - 27
     - 49
     - 72
     - 118
     - 208
     - 181
     - 0

Every transfer row holds at both.

Two cases failed at the crossings:

- The tail 10 us after a 16 fC event misses at every crossing, as it does at the slow locked
  corners, for the reasons in the design note; the row is listed in signoff/pending.
- At ss, 1.32 V, 0 C one sample of 20 leaves -0.60 LSB 20 us after a 16 fC event, against 0.5 LSB;
  at the locked slow corners every sample holds. It is listed in signoff/pending with its
  figure. Three attempts at that crossing, on the reset's and the shaper's bias currents and on
  the replica pair's area, came no closer than -0.58 LSB (doc/failures.rst).

One case was found and mended in an earlier crossing run of the same benches: vref_sh moved by
0.1002 mV at ff_slowrc_70c_1v08, against 0.1 mV, through the shaper's vref track beside fb and
hts (doc/failures.rst). The crossings configuration keeps that case as the row vref_sh_quiet at
that corner.

Pedestal over 200 samples
-------------------------

``make pedestal-200`` runs the pedestal bench with 200 mismatch samples at ss_0c and ss_70c
(corners/pedestal200.toml). The pedestal is the baseline's distance from the comparator's DC trip
point in run-down steps; the synchroniser adds its count to the code.

.. list-table::
   :header-rows: 1

   * - corner
     - sigma
     - mean
     - worst sample
     - range of the 200 samples
   * - ss_0c
     - 0.94 LSB
     - 24.18 LSB
     - 21.32 LSB, 2.86 LSB below the mean
     - 21.32 to 26.88 LSB
   * - ss_70c
     - 0.93 LSB
     - 24.17 LSB
     - 21.21 LSB, 2.96 LSB below the mean
     - 21.21 to 26.87 LSB

The 20-sample sigma of CI's row lies within 5% of the 200-sample one at both corners, and the
200-sample sigma is under half the specification's 2 LSB.

Over-range recovery
-------------------

``make overrange`` runs the whole channel (corners/overrange.toml) with a trigger every 10 us:
8 fC alone, no charge, 100 fC, no charge, then 8 fC 20 us after the 100 fC event (the minimum
event spacing) and 8 fC again 10 us later. Codes are read 9 us after each trigger.

.. list-table::
   :header-rows: 1

   * - corner
     - 8 fC alone
     - 0 fC
     - 100 fC
     - 0 fC, 10 us after
     - 8 fC, 20 us after
     - 8 fC, 30 us after
     - shaper offset 10 and 19 us after
   * - ss_0c
     - 119
     - 28
     - 255, ovf set
     - 30
     - 120
     - 119
     - 8.8 and -1.3 mV
   * - ff_70c
     - 107
     - 19
     - 255, ovf set
     - 17
     - 105
     - 105
     - -5.4 and -6.6 mV

100 fC reads 255 with ovf set at both corners, and the logic converts every later event, so no
state sticks. The CSA output clips at 0.75 V (ss_0c) and 0.93 V (ff_70c). At ss_0c the shaper
output is back within about half a step (1.25 mV) 19 us after the charge, and the later 8 fC
codes lie within one code of the lone event's. At ff_70c the shaper output still sits 6.6 mV
(about 2.6 steps) below its baseline 19 us after the charge, and both later 8 fC events read
two codes low, so the recovery there is longer than 20 us. That is a design failure
(doc/failures.rst). It is not mended; the recovery runs below measure it, and the datasheet asks
for 40 us after an over-range event.

Recovery and power-up
---------------------

``make -j4 recovery`` runs bench/recovery.spice (corners/recovery.toml) at CI's four corners on
commit d217cd0. The front end tracks 100 fC from its operating point for 420 us, then powers up
from a 10 us supply ramp and runs for 60 ms. The strip's leakage is a 0.2 nA source in this deck,
because its diode stopped the power-up run (doc/failures.rst).

.. list-table::
   :header-rows: 1

   * - corner
     - shaper offset 10, 20, 30 and 50 us after 100 fC (mV)
     - recovery to one step (us)
     - power-up, shaper within one step (ms)
   * - tt
     - -0.3, -2.6, -2.5, -0.7
     - 30.7
     - 6.2
   * - ss_0c
     - 8.5, -1.1, -1.3, -1.2
     - 11.4
     - 8.5
   * - ss_70c
     - 12.9, 1.6, 0.7, 0.3
     - 14.8
     - 7.4
   * - ff_70c
     - -5.6, -5.8, -2.8, -2.4
     - 30.5
     - 4.1

The recovery at tt and ff_70c lasts as long as the reset takes to discharge the clipped CSA
output, about 40 us, so the datasheet asks for 40 us between an over-range event and the next
one. Power-up settling is set by the reset charging the strip node with its sub-nA current and
then by the baseline holder, and lies under 10 ms at every corner.
