Attempt 4: the damped loop and the bootstrapped buffer
======================================================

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
