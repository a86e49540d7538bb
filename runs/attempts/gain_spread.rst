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

* Change: the control's ctl feed halved (W=2.25 instead of 4.5 um), so its four sink
  units and their replica copies add about half the current at fold. At fast the control
  lifts the transistor part, and that lift adds to the capacitor's move there, so a smaller
  step should pull the fast corner's total in.
* Run: `signoff sim` of the spread bench at slow, fast and the two passive crossings, each
  in a copy of the configuration holding that bench alone, with attempt 2's design and this
  one change.
* Figures:

  .. list-table::
     :header-rows: 1

     * - row
       - slow
       - fast
     * - gain_spread
       - -13.3%
       - +11.3%
     * - switch_idle_side
       - -13.3%
       - +9.1%
     * - switch_active_side
       - -14.2%
       - +12.0%
     * - mos_gain_pct (nominal passives)
       - +5.9%
       - -8.2%

* Crossing of passives against transistors: +29.6% at ss with low passives (unchanged,
  the control is idle there) and -24.1% at ff with high passives (from -23.6%).
* Reading: the fast corner gains 1.1 points of margin, but the binding case, the slow
  corner's active side at -14.2%, does not move, the control's own transistor spread at
  fast worsens from -7.4% to -8.2%, and the ff crossing with high passives worsens. We kept
  attempt 2's design and reverted this change.

Result
------

The three rows are met on the schematic after attempt 2, with 0.8 to 5.9 points of margin,
and their figures on the extracted core are in the sign-off run. With crossed passives the
spread is +29.6% and -23.6%, which no change of the transistor part within the
specification reaches, because the capacitor alone moves by -21% and +25%.
