Gain spread attempts
====================

The rows gain_spread, switch_idle_side and switch_active_side share one cause, so their
attempts are recorded together. Every figure is from the schematic with estimated wire
loads, from `signoff run signoff/tahpixelcharge.toml`.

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

Attempts 2 and 3 are not made yet.
