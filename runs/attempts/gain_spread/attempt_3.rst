Attempt 3: a smaller control step
=================================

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
* Run: ``signoff sim`` of the spread bench at slow, fast and ff with high passives on the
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

Result on the extracted core
----------------------------

On the extracted core, with attempt 3's step, the spread bench reads (each ``signoff sim
signoff/tahpixelcharge.toml spread --corner CORNER`` in a copy of that configuration):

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
Those cases are listed in the open items.
