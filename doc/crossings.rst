Crossings
=========

The specification's corners pair the slow process with cold, low supply and high passives,
and the fast process with hot, high supply and low passives. We also run the crossings of
those ranges, once on the schematic after the repairs of the first cut's review and once
on the extracted core. Each run is outside CI.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply (V)
     - temperature (C)
     - passives
   * - ss_cold_high_supply
     - ss
     - 1.9
     - 0
     - high
   * - ss_hot_low_supply
     - ss
     - 1.7
     - 70
     - high
   * - ff_cold_low_supply
     - ff
     - 1.7
     - 0
     - low
   * - ff_hot_low_supply
     - ff
     - 1.7
     - 70
     - low
   * - ss_low_passives
     - ss
     - 1.7
     - 0
     - low
   * - ff_high_passives
     - ff
     - 1.9
     - 70
     - high

The configuration runs/crossings/crossings.toml includes the main configuration, so it
holds every bench there and the drawn core, and adds these cases and the block benches.
`runs/crossings/run.sh [--schematic] FOLDER [BENCHES]` runs the shortest bench of each block
(gain, buffer, control) and the hit, linearity, noise, reset and loop benches at each
crossing, three crossings at a time, on the extracted core or with `--schematic` on the
schematic. The spread bench was run alone at the passive crossings and at ff, 70 C, 1.7 V.

Schematic
---------

Run: the same script at the commit that first added this record, with a configuration that
then listed the leaves in place of the drawn core, and the linearity bench run again after
its second top drive was added. Figures are from the schematic with the estimated wire loads,
on the design after the repairs of the first cut's review and before the loop repair (a
200 um buffer follower on six P units, a full replica and a 4.3 uA control step).

.. list-table:: Blocks
   :header-rows: 1

   * - crossing
     - gain stage A0 (dB)
     - fold (V)
     - buffer gain
     - buffer source VSD (V)
     - control acts (block bench)
   * - ss_cold_high_supply
     - 62.0
     - 0.230
     - 0.905
     - 0.169
     - never
   * - ss_hot_low_supply
     - 59.9
     - 0.257
     - 0.909
     - 0.201
     - never
   * - ff_cold_low_supply
     - 55.9
     - 0.193
     - 0.839
     - 0.178
     - at 70 C, 1.8 and 1.9 V
   * - ff_hot_low_supply
     - 52.3
     - 0.222
     - 0.847
     - 0.235
     - at 70 C, 1.8 and 1.9 V
   * - ss_low_passives
     - 61.6
     - 0.226
     - 0.895
     - 0.155
     - never
   * - ff_high_passives
     - 51.2
     - 0.226
     - 0.850
     - 0.263
     - at 70 C, 1.8 and 1.9 V

.. list-table:: Pixel
   :header-rows: 1

   * - crossing
     - peak for 5618 e (mV)
     - gain (uV/e)
     - INL (%)
     - ENC (e)
     - MF net (nA)
     - control in the hit
   * - ss_cold_high_supply
     - 119.0
     - 21.18
     - 0.42
     - 62.6
     - 0.99
     - idle
   * - ss_hot_low_supply
     - 117.9
     - 20.98
     - 0.51
     - 74.8
     - 1.05
     - idle
   * - ff_cold_low_supply
     - 152.1
     - 27.07
     - 0.46
     - 61.0
     - 1.00
     - idle
   * - ff_hot_low_supply
     - 149.2
     - 26.56
     - 0.67
     - 72.6
     - 1.09
     - idle
   * - ss_low_passives
     - 178.1
     - 31.71
     - 2.73 (missed)
     - 55.4
     - 0.95
     - idle
   * - ff_high_passives
     - 105.0
     - 18.69
     - 0.71
     - 80.3
     - 1.11
     - active

Every block works at every crossing. The linearity hits bracket 1000 and 20000 e at each
one, and the pulse height clears the 102 mV of function_corners at each one. MF's net
current stays within 0.95 to 1.11 nA.

Misses on the schematic
-----------------------

* The INL at ss with low passives was 2.73% against 2%. A 20000 e hit swings csa_out by 0.73
  V where Cf is at its low corner, while csa_out rests 0.95 V above ground at ss and 0 C
  (one VSG of M1 below vdd) and the fold node sits at 0.23 V, so the largest hits reach the
  cascode's edge. After the loop repair it reads 1.29% on the extracted core.
* The gain spread with crossed passives is out of reach, because cap_mim_m3_1 moves Cf by
  -21% and +25% and the transistor part adds to that move instead of leaning against it.
  The spread bench reads +29.6% at ss with low passives (idle side +29.6%, active side
  +27.9%) and -23.6% at ff with high passives (idle side -25.1%, active side -23.2%).
  Listed in signoff/pending.
* At ff, 70 C and 1.7 V the control stays idle, because its threshold rides on vdd. The
  spread bench reads +8.6% there (-10.0% with nominal passives), inside 15%.

Extracted core
--------------

Run: `runs/crossings/run.sh build/crossings_extracted "hit linearity noise reset loop"` at
the commit that last changed this section (with a configuration that then repeated the
main one's benches, as the include now does), and the spread bench alone at three crossings
in copies of that configuration. The loop bench runs on the core's leaves with the
extraction's wire totals. This is the design after the loop repair. The buffer and control
block benches hold no part of the core and were run again on this design
(`runs/crossings/run.sh build/crossings_blocks "buffer_block control_block"`). The gain
stage's block bench has no extracted form, because the drawn unit is the whole core, and
its leaf did not change after the schematic run above.

.. list-table:: Buffer and control blocks after the loop repair (schematic)
   :header-rows: 1

   * - crossing
     - buffer gain
     - buffer source VSD (V)
     - control acts (block bench)
   * - ss_cold_high_supply
     - 0.837
     - 0.118
     - never
   * - ss_hot_low_supply
     - 0.841
     - 0.138
     - never
   * - ff_cold_low_supply
     - 0.802
     - 0.130
     - at 70 C, 1.8 and 1.9 V
   * - ff_hot_low_supply
     - 0.828
     - 0.174
     - at 70 C, 1.8 and 1.9 V
   * - ss_low_passives
     - 0.798
     - 0.106
     - never
   * - ff_high_passives
     - 0.841
     - 0.202
     - at 70 C, 1.8 and 1.9 V

The buffer's current source sits closest to saturation at ss with low passives (0.106 V),
which is the case RS2 of the design review describes.

.. list-table:: Pixel on the extracted core
   :header-rows: 1

   * - crossing
     - peak for 5618 e (mV)
     - gain (uV/e)
     - INL (%)
     - ENC (e)
     - MF net (nA)
     - loop phase margin (degrees)
     - control in the hit
   * - ss_cold_high_supply
     - 106.4
     - 18.94
     - 1.28
     - 64.7
     - 1.00
     - 61.7
     - idle
   * - ss_hot_low_supply
     - 108.5
     - 19.31
     - 1.09
     - 77.4
     - 1.06
     - 59.4 (missed)
     - idle
   * - ff_cold_low_supply
     - 132.5
     - 23.58
     - 1.56
     - 59.6
     - 1.00
     - 83.6
     - idle
   * - ff_hot_low_supply
     - 134.0
     - 23.86
     - 1.34
     - 71.1
     - 1.09
     - 77.8
     - idle
   * - ss_low_passives
     - 157.3
     - 28.00
     - 1.29
     - 54.1
     - 0.96
     - 71.3
     - idle
   * - ff_high_passives
     - 96.7 (missed)
     - 17.22
     - 1.12
     - 82.6
     - 1.11
     - 63.5
     - active

.. list-table:: Gain spread on the extracted core (spread bench)
   :header-rows: 1

   * - crossing
     - gain_spread (%)
     - idle side (%)
     - active side (%)
     - nominal passives (%)
   * - ss_low_passives
     - +28.0
     - +28.0
     - +29.6
     - +5.3
   * - ff_high_passives
     - -21.3
     - -24.6
     - -21.2
     - -5.6
   * - ff_hot_low_supply
     - +9.1
     - +7.8
     - +9.1
     - -9.1

Misses on the extracted core with the twelve-unit buffer:

* At ff with high passives the 5618 e peak is 96.7 mV against the 102 mV of
  function_corners, because Cf at its high corner (-20% of gain) meets the fast process
  (-5.6% with the control acting).
* At ss, 70 C, 1.7 V the loop's phase margin is 59.4 degrees against 60. The follower's Cgs
  against its 1 pF load costs the margin there, and a narrower follower that holds 60
  degrees misses the hit amplitude at tt (design notes). Thirteen P units close it (next
  section).
* The gain spread with crossed passives is +28.0% and -21.3%, for the reason given above.
* At ff, 70 C, 1.7 V the control stays idle (RV6). The spread is +9.1% there, -9.1% with
  nominal passives, inside 15%.

Thirteen P units in the buffer
------------------------------

The buffer's source went from twelve to thirteen P units (loop crossing attempts). We ran
the hit and loop benches at the six crossings (``runs/crossings/run.sh FOLDER "hit loop"``),
the hit at ff_hot_low_supply_high_passives and the spread bench at the two crossings of the
passives, all on the extracted core at commit 50d6463.

.. list-table:: Pixel on the extracted core, thirteen P units
   :header-rows: 1

   * - crossing
     - peak for 5618 e (mV)
     - gain (uV/e)
     - loop phase margin (degrees)
     - crossover (MHz)
   * - ss_cold_high_supply
     - 104.1
     - 18.53
     - 64.2
     - 14.0
   * - ss_hot_low_supply
     - 106.6
     - 18.98
     - 61.7
     - 11.5
   * - ff_cold_low_supply
     - 129.3
     - 23.02
     - 88.0
     - 6.7
   * - ff_hot_low_supply
     - 131.4
     - 23.39
     - 81.9
     - 6.1
   * - ss_low_passives
     - 153.8
     - 27.38
     - 75.5
     - 10.0
   * - ff_high_passives
     - 95.3 (missed)
     - 16.97
     - 65.7
     - 10.1
   * - ff_hot_low_supply_high_passives
     - 91.5 (missed)
     - 16.29
     -
     -

.. list-table:: Gain spread on the extracted core, thirteen P units (spread bench)
   :header-rows: 1

   * - crossing
     - gain_spread (%)
     - idle side (%)
     - active side (%)
     - nominal passives (%)
   * - ss_low_passives
     - +27.9
     - +27.9
     - +29.8
     - +5.2
   * - ff_high_passives
     - -20.8
     - -24.5
     - -20.8
     - -5.0

The loop holds 60 degrees at every crossing. The two function crossings with high passives
and the gain spread with crossed passives stay in signoff/pending with these figures.

Cases from the review
---------------------

The first independent reviewer found two further cases, on the design before the buffer went
to six P units and the ctl feed got its own bias.

* At ff, 70 C, 1.7 V with high passives the 5618 e peak was 101.5 mV against the 102 mV of
  function_corners. On the schematic with six P units it read 102.65 mV (`signoff sim` of
  the hit bench at the corner ff_hot_low_supply_high_passives of
  runs/crossings/crossings.toml). After the loop repair it reads 93.3 mV on the extracted
  core (the same bench and corner, without `--schematic`), which is listed.
* At ff, 70 C, 1.8 V with low passives the operating point found the control idle where
  power-up leaves it active, and the noise bench refused the case. The noise bench now
  steers its operating point to the power-up state with node sets, and reads 71.1 e there
  with the control active on the extracted core (`signoff sim` of the noise bench at fast
  with vdd at 1.8 V).

Crossings of the repaired design
--------------------------------

We reran the hit, clean hit, linearity, noise, reset, loop and control_switch benches at
the six crossings on the extracted core at commit 29992ad
(``runs/crossings/run.sh build/crossings_final "hit hit_clean linearity noise reset loop
control_switch"``). The loop and control_switch runs at ss 0 C 1.9 V, ss 70 C 1.7 V and ff 0
C 1.7 V stopped on a bench name that the crossings configuration and the main one both
held. That was mended, and the two benches were rerun at all six crossings at commit
0487b97 (``runs/crossings/run.sh build/crossings_rest "loop control_switch"``). The
control's pseudo-hit is at most 48.1 e at every crossing (ff with high passives, turning on
at 70 C).

.. list-table::
   :header-rows: 1

   * - crossing
     - peak for 5618 e (mV)
     - clean peak (mV)
     - INL (%)
     - gain at 1000 e (%)
     - ENC (e)
     - MF net (nA)
     - loop (degrees)
   * - ss, 0 C, 1.9 V
     - 112.1
     - 112.0
     - 0.56
     - -3.7
     - 50.9
     - 0.559
     - 69.1
   * - ss, 70 C, 1.7 V
     - 109.1
     - 108.7
     - 0.80
     - -4.4
     - 60.5
     - 0.615
     - 68.6
   * - ff, 0 C, 1.7 V
     - 161.3
     - 159.9
     - 3.65
     - -9.7
     - 46.8
     - 0.560
     - 60.3
   * - ff, 70 C, 1.7 V
     - 157.8
     - 110.8
     - 0.80
     - -10.7
     - refused
     - 0.634
     - 60.6
   * - ss, low passives
     - 164.5
     - 121.3
     - 6.52
     - -6.9
     - 45.6
     - 0.538
     - 61.5
   * - ff, high passives
     - 110.8
     - 87.0
     - 0.78
     - -5.8
     - 62.7
     - 0.645
     - 69.4

* INL misses 2% at ss with low passives and at ff, 0 C, 1.7 V. M1's 0.2 um length lowers
  in's rest level, so a 20000 e hit runs out of swing where Cf is low (listed in
  signoff/pending).
* The noise bench at ff, 70 C, 1.7 V refuses its hit, which has not returned by the end of
  its record (listed).
* The clean peak falls far below the mirror's peak at ff, 70 C, 1.7 V and at the two
  passive crossings, with peaking times of 440 to 530 ns. This was not traced; the clean
  rows are held at tt only.
* The gain at 1000 e misses 10% at ff, 70 C, 1.7 V, as at fast.

Crossings of the fast loop
--------------------------

Run: ``runs/crossings/run.sh build/crossings_final "hit hit_clean linearity noise reset loop
control_switch"`` at commit 8675c71, with csa_core, csa_bias and csa_control extracted and
the buffer as its schematic, nominal only. Rows that the limits hold to tt alone (the hit
amplitude) are read as figures here.

.. list-table::
   :header-rows: 1

   * - crossing
     - hit (mV)
     - clean peaking (ns)
     - INL (%)
     - ENC (e)
     - loop (deg)
     - pseudo-hit (e)
   * - ss_cold_high_supply
     - 118.0
     - 73.5
     - 0.11
     - 71.0
     - 70.4
     - 68.4
   * - ss_hot_low_supply
     - 116.3
     - 75.5
     - 0.23
     - 83.5
     - 71.4
     - 62.9
   * - ff_cold_low_supply
     - 170.8
     - 97.5
     - 4.85
     - 63.9
     - 73.6
     - 48.8
   * - ff_hot_low_supply
     - 168.7
     - 97.5
     - 0.91
     - 75.7
     - 74.7
     - 48.8
   * - ss_low_passives
     - 173.2
     - 89.5
     - 7.28
     - 63.6
     - 72.1
     - 50.8
   * - ff_high_passives
     - 116.1
     - 79.5
     - 0.29
     - 83.3
     - 70.8
     - 68.0

Every block works at every crossing, and every bench prints its figures. The noise bench
now prints at ff, 70 C, 1.7 V, and the hit at ff with high passives (116.1 mV) clears 102
mV. INL misses at ss with low passives (crossing linearity attempts). The bench fits up to
the first hit beyond 20000 e. At ff, 0 C, 1.7 V that hit was 24359 e in the first crossing
linearity attempt (schematic, fa9aa5e), where csa_out reaches the fold cascode and the peak
compresses. The 4.85% there comes from that fit past 20000 e, so it is not the row's figure
at that crossing, and these runs give none over 1000 to 20000 e alone.
The overshoot stays under 1.4% at every crossing and temperature of the clean-hit bench.
