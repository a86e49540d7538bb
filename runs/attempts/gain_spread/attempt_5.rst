Attempt 5: the fast loop
========================

Change
------

The loop was made fast for the peaking time, not for the spread. CC on the core's output is
now 45 fF (a 4.6 um square, was 300 fF). The buffer is two followers. A pMOS follower
(80/0.18) drives an internal node, raised, and an nMOS follower (24/0.3) in its own p-well,
with its body on out, drives the 1 pF from raised. The hit peaks 67 to 81 ns after an ideal
30 ns pulse, against 242 to 290 ns in attempt 4, and its peak comes close to Q over Cf.

The spread bench's hits are now ideal 30 ns, 5618 e current pulses into in, so every corner
compares equal measured charges. Every hit of the runs below carried 5617.4 e.

Run
---

The spread bench ran on the schematic at commit fa9aa5e (the cells and the spread bench are
the same at d1065e9), at each corner in its own output folder and on one core:

.. code-block:: sh

   signoff sim signoff/tahpixelcharge.toml spread --corner slow --schematic -j 1 --out build/spread_record/slow

and the same with ``--corner fast`` and ``--corner tt``.

The control's lift comes from ``runs/attempts/gain_spread/lift.py``. It holds the control's
latch idle and then active with a source on its node x, runs the spread bench's hit in each
state at the corner's own temperature and supply, and prints both gains and their
efficiencies. The latch must be held, not only started by a node set, because at slow and
0 C a latch started active falls back to idle during the hit. We ran it in a folder holding
the header and cells of that corner's spread run, for example at slow:

.. code-block:: sh

   mkdir -p build/spread_record/lift_slow
   cp build/spread_record/slow/spec/spread/slow/{header,cells}.spice build/spread_record/lift_slow/
   cd build/spread_record/lift_slow
   SIGNOFF_HEADER=$PWD/header.spice SIGNOFF_NETLIST=$PWD/cells.spice SIGNOFF_TEMP=0 \
       SIGNOFF_VDD=1.7 SIGNOFF_DIR=$PWD python3 ../../../runs/attempts/gain_spread/lift.py

and the same at tt (27 C, 1.8 V) and fast (70 C, 1.9 V). Cf's value at each corner was
checked by an AC run of the drawn square under each corner's header.

We did not run the extracted core, the crossed passives or mismatch samples for this
attempt.

Figures
-------

Spread bench, schematic, commit fa9aa5e:

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - slow
     - fast
   * - gain_spread
     - 0.00%
     - -18.00%
     - +24.02%
   * - switch_idle_side
     - +0.46%
     - -18.00%
     - +22.21%
   * - switch_active_side
     - -0.77%
     - -18.89%
     - +24.22%
   * - mos_gain_pct (nominal passives)
     - 0.00%
     - +0.93%
     - -0.11%
   * - control at the corner
     - idle
     - idle
     - active

At tt and slow the control never switches between 0 and 70 C, so the bench takes its two
sides at 0 and 70 C, both idle. At fast the control turns on at 52 C and off at 39 C, and
the sides are 51 C (idle) and 53 C (active). The reference gain is 27.602 uV/e.

Feedback capacitor
~~~~~~~~~~~~~~~~~~

The corner headers include the kit's continuous models, whose cap_mim_m3_1 (in
models_capacitors.spice of the combined library) is one capacitor of
sw_cap_mim_ca (w + dw)(l + dw), with dw = sw_cap_mim_dw. Both parameters come from
parameters_cap_nom, parameters_cap_high or parameters_cap_low with corner_factor 1. The slow
corner takes cap high and the fast corner cap low. The rescap files in the same headers set
camimc and cpmimc, which only the kit's other cap_mim_m3_1 (libs.ref, area plus perimeter)
reads, so they do not reach these runs. The tool notes' densities and edges agree with the
model, and the AC runs gave exactly the values below for the 1.45 x 1.45 um square.

.. list-table::
   :header-rows: 1

   * - corner
     - density (fF/um2)
     - edge dw (um)
     - Cf (fF)
     - move
     - area term
     - edge term
   * - tt
     - 2.00
     - 0.150
     - 5.120
     -
     -
     -
   * - slow (cap high)
     - 2.23
     - 0.245
     - 6.407
     - +25.1%
     - +0.589 fF (+11.5%)
     - +0.698 fF (+12.2%)
   * - fast (cap low)
     - 1.78
     - 0.055
     - 4.032
     - -21.3%
     - -0.563 fF (-11.0%)
     - -0.525 fF (-11.5%)

The area term is the change of density on the typical edge, (ca - 2.0)(1.45 + 0.15)^2, and
the edge term is the rest, ca ((1.45 + dw)^2 - (1.45 + 0.15)^2), so the two add up to the
move. In parentheses is each factor alone, and the two factors multiply to the move. The
density carries 46% of Cf's move at slow and 52% at fast.

Efficiency
~~~~~~~~~~

The efficiency is the peak of out over Q/Cf, with Q each hit's measured charge and Cf the
corner's value above. The hits are the corner hits of the spread runs above (schematic), with
the control in its corner state.

.. list-table::
   :header-rows: 1

   * - corner
     - Q/Cf (uV/e)
     - gain (uV/e)
     - efficiency
     - buffer ratio
     - peaking (ns)
   * - tt
     - 31.29
     - 27.60
     - 0.882
     - 0.966
     - 75
   * - slow
     - 25.01
     - 22.63
     - 0.905
     - 0.967
     - 67
   * - fast
     - 39.74
     - 34.23
     - 0.861
     - 0.960
     - 81

Control's lift
~~~~~~~~~~~~~~

Gain with the latch held idle and held active at each corner's own temperature and supply,
from the lift script on the schematic:

.. list-table::
   :header-rows: 1

   * - corner
     - idle (uV/e)
     - active (uV/e)
     - idle against tt
     - active against tt
     - efficiency, idle and active
     - lift
   * - tt, 27 C, 1.8 V
     - 27.602
     - 27.996
     - 0.00%
     - +1.43%
     - 0.882, 0.895
     - +1.43%
   * - slow, 0 C, 1.7 V
     - 22.633
     - 22.886
     - -18.00%
     - -17.09%
     - 0.905, 0.915
     - +1.12%
   * - fast, 70 C, 1.9 V
     - 33.682
     - 34.232
     - +22.03%
     - +24.02%
     - 0.848, 0.861
     - +1.64%

The held hits agree with the spread bench's own hits in the same state (tt and slow idle,
fast active) to the last printed digit.

Reading
-------

The transistor part is within 1.5% of typical at every corner and on both sides of the
switching point, and the efficiency is 0.86 to 0.91, of which the buffer passes 0.96. The
gain is therefore close to Q/Cf, and the spread is nearly Cf's own. Cf alone would move the
gain by -20.1% and +27.0%. The efficiency already leans against the capacitor, by +2.6% at
slow and -2.3% at fast against tt, which brings the spread to -18.0% and +24.0%. Attempt 4's
figures were on the extracted core, where about 0.3 fF of drawn coupling from in to the
feedback side adds to Cf without following the MIM's corner, so the two attempts are not
compared point for point.

No setting of the control brings both corners within 15%:

* Whatever the reference, the limits need the slow corner's gain at least 0.739 (0.85 over
  1.15) of the fast corner's. Cf alone gives 0.629, so the efficiency at slow must be 17.5%
  above the one at fast. With the control idle at both corners it is 6.8% above, and with
  the control held active at slow and idle at fast it is 8.0% above. That is the most a
  control that only raises the gain can give.
* The control only adds current at fold, so it raises the gain of whichever corner it acts
  at, by 1.1 to 1.6%. At fast, where the design has it act, the raise moves the gain from
  +22.0% to +24.0%, away from the limit. To meet +15% the fast corner must come 5.8% below
  its idle gain, which only a weaker gain stage at fast gives.
* At slow the gain must rise 3.7% to reach -15%, and the control adds 1.1% there. Even a
  lossless core at slow, passing the buffer's 0.967, would need the fast corner 2.9% below
  its idle efficiency.
* A raise at tt moves the reference, so it shifts both corners the same way and trades one
  miss for the other. With the control held active at tt, fast (idle) would read +20.3% and
  slow -19.2% (-18.3% with slow active). The control must stay idle at tt in any case
  (control_idle_typical).

The control keeps the role the design gives it. The gain stage is weakest at fast, where the
core passes 0.897 of Q/Cf even with the control active, against 0.913 at tt and 0.936 at
slow, and the control switches inside 0 to 70 C there (control_switches_weak_corner is
met). The three rows stay printed as unmet.
