Gain spread attempts
====================

The rows gain_spread, switch_idle_side and switch_active_side share one cause, so their
attempts are recorded together. Every figure is from the schematic with estimated wire
loads unless the attempt says otherwise.

Attempt 1: first cut
--------------------

* Change: none aimed at the spread. The corner control is aimed at the fast corner, where
  the gain stage's A0 and unity-gain frequency are lowest, and adds 4 uA at fold there.
* Run: whole sign-off run of the first cut (the commit that adds this record), with the
  control turning on at 53 C and off at 39 C at ff and 1.9 V.
* Figures:

  .. list-table::
     :header-rows: 1

     * - row
       - slow
       - fast
     * - gain_spread
       - -16.9%
       - +22.5%
     * - switch_idle_side
       - -16.9%
       - +16.5%
     * - switch_active_side
       - -16.7%
       - +23.0%
     * - mos_gain_pct (nominal passives)
       - +3.9%
       - -2.0%

* Reading: with nominal passives the spread is within 4% at both corners, so the misses
  come from cap_mim_m3_1 alone (+24.6% at cap high, -20.9% at cap low). The control lifts
  the transistor part at fast from -6.7% to -2.0%, which also lifts the total there from
  +16.5% to +22.5%.

Analysis
--------

The charge gain is 1/Cf times an efficiency (A0, buffer, ballistic loss). The efficiency is
77.4% at tt and 80.3% at slow, so the slow corner would need its efficiency 2.3% higher
than now relative to tt, and the fast corner 7.5% lower. Lowering the efficiency at fast
would weaken the design, which is not allowed. Of the capacitor's spread, about 11% is its
density and the rest its edge, so only a larger square helps, and Cf must stay near 6 fF.


Attempt 2: transistor part set by the review's repairs
------------------------------------------------------

* Change: the repairs of the first cut's review, which change the efficiency's corner
  dependence. M0 runs as ten long units at gm/Id 13 from its own diode, which raises the
  gain stage's output resistance most where it is highest (slow). The buffer follower is 200
  um wide at 7 uA, and its peak ratio is 0.875 at slow, 0.862 at tt and 0.829 at fast,
  because its short channel loses more at ff and 70 C. MF's tap is a ratio of the reference
  (0.95, 1.03 and 1.11 nA at slow, tt and fast), so the ballistic loss moves little.
* Run: `signoff sim` of the spread bench at slow and at fast, each in a copy of
  signoff/tahpixelcharge.toml holding that bench alone (so the two ran in their own
  folders), at the commit that adds this attempt.
* Figures:

  .. list-table::
     :header-rows: 1

     * - row
       - slow
       - fast
     * - gain_spread
       - -13.3%
       - +12.4%
     * - switch_idle_side
       - -13.3%
       - +9.1%
     * - switch_active_side
       - -14.2%
       - +13.1%
     * - mos_gain_pct (nominal passives)
       - +5.9%
       - -7.4%

* Reading: the three rows are met on the schematic at both corners, with 0.8% left at the
  slow corner's active side. The transistor part now leans against the capacitor, +5.9%
  at slow where Cf is high and -7.4% at fast where it is low. The control still lifts the
  fast corner's transistor part, from -9.7% to -6.9% across its switch.
* Crossing of passives against transistors: the same bench at ss with low passives reads
  +29.6% (idle and active sides +29.6% and +27.9%), and at ff with high passives -23.6%
  (-25.1% and -23.2%), because there the transistor part adds to the capacitor's move
  instead of leaning against it. These cases lie outside the specification's corners and
  are listed in the crossings record.

Attempt 3: a smaller control step
---------------------------------

* Change: a smaller ctl feed, so the control's four sink units and their replica copies add
  less current at fold. At fast the control lifts the transistor part, and that lift adds
  to the capacitor's move there, so a smaller step pulls the fast corner's total in.
* First try, on attempt 2's design: the feed halved (W=2.25 instead of 4.5 um). The fast
  corner read +11.3% (active side +12.0%) and the slow corner did not move (-14.2% on the
  active side), so the binding case gained nothing. We reverted it.
* The loop repair then moved the spread. To hold the loop's phase margin above 60 degrees
  the buffer became a 160 um follower on twelve P units, and the replica a half copy (design
  notes). The tt reference fell to 23.49 uV/e on the schematic, and the control's lift at
  fast grew to 7.1 points, so the fast corner read +18.7% (active side +18.8%).
* Second try, adopted: the feed at W=1.2 um (about 0.3 uA), so the sink adds 1.9 uA instead
  of 4.3 uA. The halved feed was run on the way and read +16.3%.
* Run: `signoff sim` of the spread bench at slow, fast and ff with high passives on the
  schematic, each in a copy of the configuration holding that bench alone.
* Figures (schematic):

  .. list-table::
     :header-rows: 1

     * - row
       - slow
       - fast
     * - gain_spread
       - -14.3%
       - +14.8%
     * - switch_idle_side
       - -14.3%
       - +9.7%
     * - switch_active_side
       - -12.7%
       - +15.0%
     * - mos_gain_pct (nominal passives)
       - +5.2%
       - -5.8%

* Crossing of passives against transistors: -22.3% at ff with high passives (idle side
  -25.4%, active side -22.3%) on the schematic. On the extracted core the spread bench reads
  +28.0% at ss with low passives (idle side +28.0%, active side +29.6%) and -21.3% at ff with
  high passives (-24.6% and -21.2%).
* Reading: the fast corner's active side sits at the limit on the schematic. The control
  still lifts the fast corner's transistor part, from -9.8% to -5.7%.

Result
------

On the extracted core, with attempt 3's step, the spread bench reads (each `signoff sim
signoff/tahpixelcharge.toml spread --corner CORNER` in a copy of that configuration):

.. list-table::
   :header-rows: 1

   * - row
     - slow
     - fast
   * - gain_spread
     - -13.1%
     - +13.6%
   * - switch_idle_side
     - -13.1%
     - +8.6%
   * - switch_active_side
     - -11.7%
     - +13.8%
   * - mos_gain_pct (nominal passives)
     - +5.3%
     - -5.6%

The three rows are met at the specification's corners, with 1.2 to 6.4 points of margin.
With crossed passives the spread is +28.0% and -21.3%, which no change of the transistor
part within the specification reaches, because the capacitor alone moves by -21% and +25%.
Those cases are listed in signoff/pending.

Attempt 4: the damped loop and the bootstrapped buffer
------------------------------------------------------

* Change: the repairs of the review of the drawn core (M1 0.2 um, CC 300 fF on the output,
  a bootstrapped 320 um follower on 5 uA, MF 0.5 um at 0.59 nA, Cf drawn at 1.45 um),
  aimed at the hit's margin and the loop's damping, not at the spread.
* Run: ``signoff sim signoff/tahpixelcharge.toml spread --corner CORNER`` on the extracted
  core at commit 380d575.
* Figures:

  .. list-table::
     :header-rows: 1

     * - row
       - slow
       - fast
     * - gain_spread
       - -15.6%
       - +22.2%
     * - switch_idle_side
       - -15.6%
       - +18.9%
     * - switch_active_side
       - -17.9%
       - +22.2%
     * - mos_gain_pct (nominal passives)
       - +2.0%
       - +0.7%

* Reading: the transistor part of the spread is now within 2% at both corners, where it was
  +5.3% and -5.6% before. Those 5% came from a buffer that passed 0.85 of csa_out with its
  source near triode, and from the loop's ringing, both of which moved with the corner and
  happened to oppose the capacitor. With them gone, the spread is the MIM's own -19% and
  +25%, and the control, which adds 3.3% at fast, acts where the gain is already highest.
  Making the amplifier's efficiency fall at fast on purpose would weaken the design, so the
  three rows are pending again, as analysis and four attempts show them out of reach of an
  untrimmed circuit.
