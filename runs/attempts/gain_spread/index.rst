Gain spread attempts
====================

The rows gain_spread, switch_idle_side and switch_active_side share one cause, so their
attempts are recorded together. Every figure is from the schematic with estimated wire
loads unless the attempt says otherwise.

.. list-table::
   :header-rows: 1

   * - attempt
     - gain_spread at slow
     - gain_spread at fast
   * - Attempt 1: first cut
     - -16.9%
     - +22.5%
   * - Attempt 2: transistor part set by the review's repairs
     - -13.3%
     - +12.4%
   * - Attempt 3: a smaller control step
     - -14.3% (extracted core -13.1%)
     - +14.8% (extracted core +13.6%)
   * - Attempt 4: the damped loop and the bootstrapped buffer (extracted core)
     - -15.6%
     - +22.2%
   * - Attempt 5: the fast loop
     - -18.0%
     - +24.0%

Analysis
--------

The charge gain is 1/Cf times an efficiency (A0, buffer, ballistic loss). On the first cut
the efficiency was 77.4% at tt and 80.3% at slow, so the slow corner would have needed its
efficiency 2.3% higher than it was relative to tt, and the fast corner about 6.5% lower
(its active side read +23.0%). Lowering the efficiency at fast would weaken the design,
which is not allowed.

In the model that the benches simulate, Cf's move is about half density and half edge
(Attempt 5, Feedback capacitor). This record first read about 11% of the move as density.
That share holds for another formula, not for this one. A larger square therefore removes
at most the edge half. Cf can grow by no more than 29% (to 6.6 fF) before attempt 5's
peak for an ideal 5618 e pulse at tt (155.1 mV) falls below 120 mV, so a much larger square
can only come as several squares in series. With the efficiency held at its typical value,
the gain then moves as follows (worked out from the model, not simulated):

.. list-table::
   :header-rows: 1

   * - Cf built as
     - square side (um)
     - gain at slow
     - gain at fast
   * - one square (as drawn)
     - 1.45
     - -20.1%
     - +27.0%
   * - four in series
     - 3.05
     - -15.4%
     - +19.3%
   * - nine in series
     - 4.65
     - -13.8%
     - +16.9%
   * - density alone
     - any
     - -10.3%
     - +12.4%

With attempt 5's efficiencies the one-square line reproduces its -18.0% and +24.0%, and
nine squares would come to about -11.5% and +14.2%. Nine 4.65 um squares cover about
195 um2 before spacing, and the inner nodes of a series chain float and carry bottom-plate
loads that the model lacks. Neither chain has been drawn or simulated.

The efficiency is now 0.86 to 0.91, close to Q/Cf, and the corner control can only raise
it. As attempt 5 shows, no setting of the control reaches both corners, because the fast
corner needs a gain below its gain stage's idle level.
