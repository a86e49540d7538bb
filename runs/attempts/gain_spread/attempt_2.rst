Attempt 2: transistor part set by the review's repairs
======================================================

* Change: the repairs of the first cut's review, which change the efficiency's corner
  dependence. M0 runs as ten long units at gm/Id 13 from its own diode, which raises the
  gain stage's output resistance most where it is highest (slow). The buffer follower is 200
  um wide at 7 uA, and its peak ratio is 0.875 at slow, 0.862 at tt and 0.829 at fast,
  because its short channel loses more at ff and 70 C. MF's tap is a ratio of the reference
  (0.95, 1.03 and 1.11 nA at slow, tt and fast), so the ballistic loss moves little.
* Run: ``signoff sim`` of the spread bench at slow and at fast, each in a copy of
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
