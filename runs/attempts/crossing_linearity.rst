Crossing linearity attempts
===========================

The locked linearity row (INL at most 2% of full scale from 1000 to 20000 e) holds at tt,
slow and fast. It is missed at three crossings of the specification's ranges, because
csa_out rests too close to the fold cascode there for the largest hit of the fit. The fit
runs to the first hit beyond 20000 e, so at the two ff crossings, where that hit is near
24500 e, the figures below come from hits past the row's range and are not the row's. Every
figure is from the schematic, by the probe decks of the linearity, loop and hit_clean
benches at each corner's own header, on the commit named in the attempt with only the
change shown.

Analysis
--------

csa_out rests at vdd less M1's source-gate voltage, and it can fall to about 0.2 V before
the fold cascode leaves saturation. A hit of Q moves it by Q over Cf. At ss with low
passives (1.7 V, 0 C) csa_out rests at 0.80 V and Cf is 21% low, so 20000 e needs 0.74 V
against 0.60 V of room, and the fit's first hit beyond 20000 e (22600 e there) is further
still. At ff, 0 C and 1.7 V with low passives csa_out rests at 0.89 V and the top hit drives
it to 0.19 V (run of attempt 1 with csa_out saved). A shorter M1 raises the rest level, but
the buffer's first follower then needs a lower density to keep its source in saturation,
and its larger gate brings back the overshoot and the lag that the two-follower buffer
removed. Cf must stay near 6 fF, and a larger one costs the hit amplitude at tt, which has
about 30% of margin on the schematic and less after extraction.

Attempt 1: the two-follower buffer
----------------------------------

* Change: none aimed at the crossings. The design of commit fa9aa5e (M1 0.2 um, CC 45 fF,
  first follower 80 um on 1.2 uA, second follower 24/0.3 um on 8 uA).
* Run: runs/crossings/run.sh --schematic with the linearity bench.
* Figures:

  .. list-table::
     :header-rows: 1

     * - corner
       - INL (%)
       - top hit of the fit (e)
     * - ss, low passives
       - 10.15
       - 22596
     * - ff, 0 C, 1.7 V
       - 8.74
       - 24359
     * - ff, 70 C, 1.7 V
       - 4.02
       - 24558
     * - slow / tt / fast
       - 0.80 / 0.24 / 0.19
       - 22607 / 23427 / 24705

* Reading: the three misses are the crossings where the rest level is lowest against the
  swing. The previous design read 6.5% and 3.7% at the first two, with a slower loop.

Attempt 2: M1 0.18 um, first follower 120 um
--------------------------------------------

* Change: M1 and MR1 0.18 um long, the first follower 120 um with MC 60 um, the same
  currents.
* Run: probe decks of the linearity bench at the three crossings and at slow, tt and fast,
  with the loop and hit_clean benches at slow, tt and fast.
* Figures: INL 8.76% (ss, low passives), 5.60% (ff, 0 C, 1.7 V), 1.81% (ff, 70 C, 1.7 V),
  0.54 / 0.30 / 0.32% at slow, tt and fast. The overshoot rose to 4.59, 3.44 and 3.51% at
  slow, tt and fast, against the 3% of its row, with 67.1 to 68.5 degrees.
* Reading: about 40 mV more room took 1.4 to 3.1 points off the crossings, but the larger
  follower gate costs the overshoot row at every corner.

Attempt 3: M1 0.16 um, first follower 160 um
--------------------------------------------

* Change: M1 and MR1 0.16 um long, the first follower 160 um with MC 80 um.
* Run: as attempt 2.
* Figures: INL 6.28% (ss, low passives) and 0.54% (ff, 70 C, 1.7 V). At ff, 0 C, 1.7 V and
  at tt the linearity bench, which then still read the small-hit gain, refused its hits
  near 1000 e, because the injector's charge there moved more than a factor of two away. The overshoot was 5.48% at slow and 3.50% at fast,
  the buffer gain 0.940 at fast against 0.95, and the peaking time 97.5 ns at fast.
* Reading: the ss crossing with low passives still misses by a factor of three, and the
  locked corners lose the overshoot and buffer gain rows. The crossing stays listed, with
  attempt 1's figures as the design's own.
