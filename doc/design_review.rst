Design review
=============

The plan was reviewed before design by reviewers who had no part in it and got only the
requirements and the plan. They worked concrete cases through it by hand and reported only
faults they could show. A second reading of the plan added two more cases (R2-1 and R2-2).
The table keeps each finding with its fix and the run or test that covers it. No
requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR1
     - A 5.5 fF cap_mim_m3_1 moves by +24% and -21% at the kit's cap corners, so the
       charge gain moves by about -20% at slow and +26% at fast from Cf alone.
     - blocking
     - None within the specification. The three gain spread rows stay pending. The
       reference hit is simulated from the kit's tt section with nominal passives, and
       the spread with nominal passives at the corner is our own figure.
     - spread bench at every corner, with a test that the reference header is the tt section
       with nominal passives
   * - DR2
     - A slow loop lets MF remove part of the charge before the peak.
     - serious
     - No capacitor on csa_out, loop crossover near 10 MHz, MF discharge near 0.5 nA.
     - hit bench (peak_mv, peaking_ns) at every corner, loop bench
   * - DR3
     - A diode-connected M1 copy sits at another drain voltage than M1, so MF carries
       several times its design current, and halves when the control steps M1.
     - serious
     - The replica is a whole copy of the gain stage in unity feedback. MF's diode copy
       is twenty identical units on its own 12 nA tap. The replica's fold steps with ctl.
     - reset bench (mf_net_na) at every corner and over mismatch
   * - DR4
     - The slow corner with low capacitors runs out of swing for 20000 e.
     - serious
     - Fold at about 0.22 V, M1 wide and short.
     - linearity bench at every corner, crossing run (not run yet, listed)
   * - DR5
     - The injection mirror stores charge on its gate, so charge arrives after the peak
       and the measured charge depends on the window.
     - serious
     - A hold switch keeps the mirror gate at the supply between hits. Every hit checks
       the probe current 100 ns after the pulse and the charge to 2 us against 10 us.
     - hit, linearity, noise and recovery benches, tests of the charge measurement
   * - DR6
     - The hysteretic control has two stable states in its band, and an operating point
       can pick either.
     - serious
     - The noise bench prints no figure unless its operating point has the state that a
       power-up transient reaches. The switching temperatures come from transients that
       start in a known state at each temperature, because .dc temp sweeps lost the idle
       state. Side hits are forced by node sets and the state is asserted after each hit.
     - noise bench, spread bench, tests of the state check
   * - DR7
     - A sensor biased through a long time constant starts forward-biased and settles in
       milliseconds.
     - serious
     - Sensor bias of 10 Mohm and 10 pF, charged to 5 V before vdd ramps. The final
       level comes from a separate operating point.
     - startup bench
   * - DR8
     - A fast step of the extra fold current makes a pseudo-hit.
     - minor
     - The extra sink's gate is fed by a switched 1 uA into a diode whose switch gate ramps
       on a 1.3 pF capacitor, so ctl rises in about 20 us after a 30 us delay. The replica
       carries the same four units on ctl.
     - control block bench (ctl_rise_us), a transient that starts the control in its
       other state inside the band (not run yet)
   * - DR9
     - The kit's MIM generator starts at 2 um, which is 9.2 fF.
     - minor
     - Cf is 1.51 um square, to be drawn by the core script.
     - not built yet (the drawn core)
   * - R2-1
     - A control that never switches, or never releases, meets every row that can gate.
     - serious
     - Our own rows hold the control idle at tt from 0 to 70 C at 1.7, 1.8 and 1.9 V, and
       switching inside 0 to 70 C at the weak corner (fast), and hold the spread with
       nominal passives within 15% at every corner and on both sides of the switch.
     - spread bench, tests of the switching point search
   * - R2-2
     - Mismatch of a 1/8 input replica spreads MF's current by more than ten to one.
     - serious
     - The replica is a full copy of the gain stage (10 uA more). MF's net discharge
       current is a row over 30 mismatch samples.
     - reset bench with 30 samples
