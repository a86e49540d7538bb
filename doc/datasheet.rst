TahPixelCharge datasheet
========================

TahPixelCharge is the charge-sensitive amplifier of one pixel of a hybrid silicon pixel
readout chip in SKY130. A folded-cascode gain stage integrates the sensor's charge on a
5.1 fF MIM capacitor, a subthreshold pMOS (MF) discharges it at a set current, two source
followers (pMOS, then nMOS in its own p-well) drive the pixel's output, and a corner control
adds sink current to the gain stage where it is weakest (fast and hot). The pixel's output
falls by about 25 uV for each electron collected, 141 mV for 5618 e at typical, peaks about
90 ns after the hit and returns to its baseline in about 2 us.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd
     - supply
     - 1.8 V, 1.7 to 1.9 V
   * - vss
     - supply
     - ground
   * - in
     - input
     - bump pad, sensor anode; positive charge makes out fall
   * - out
     - output
     - buffered output, about 1.0 V at rest at typical, drives 1 pF
   * - ibias
     - input
     - reference current, 1 uA into the pixel

Conditions
----------

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply
     - 1.7 to 1.9 V
   * - temperature
     - 0 to 70 C
   * - detector
     - 100 fF, leaking 100 pA, biased from 5 V through 10 Mohm
   * - load on out
     - 1 pF
   * - reference
     - 1 uA with 100 Mohm across it
   * - hit
     - 30 ns current pulse through a 1:100 injection mirror, 5618 e nominal

The corners are tt (1.8 V, 27 C, nominal passives), slow (ss, 1.7 V, 0 C, resistors and
capacitors high) and fast (ff, 1.9 V, 70 C, resistors and capacitors low).

Figures
-------

Every figure below comes from ``signoff run signoff/tahpixelcharge.toml`` at commit 8675c71,
with csa_core, csa_bias and csa_control drawn and extracted (capacitance only) and the
buffer as its schematic. The core-only column is from ``signoff sim`` of each bench at
commit eff9dc4, with csa_core extracted and the other three blocks as schematics. Ranges
run over tt, slow and fast unless a row says otherwise.

.. list-table:: Figures at the three corners
   :header-rows: 1

   * - figure
     - limit
     - core, bias and control extracted
     - core only extracted
   * - peak output for 5618 e through the injector (mV)
     - at least 120 at tt, 102 at every corner
     - 141.0 at tt, 118.0 to 170.6
     - 141.0 at tt, 117.9 to 170.6
   * - peak output for an ideal 30 ns, 5618 e pulse (mV)
     - at least 120 at tt, 0 to 70 C and 30 samples (own rows)
     - 139.2 to 140.9 over 0 to 70 C, 136.9 to 141.8 over 30 samples
     - 139.2 to 140.9 over 0 to 70 C, 136.8 to 141.7 over 30 samples
   * - pulse start to the peak of out, ideal pulse (ns)
     - at most 100 (own row)
     - 75.5 to 95.5
     - 75.5 to 95.5
   * - return within 5% of a 5618 e hit (us)
     - at most 5 at tt
     - 1.92
     - 1.92
   * - gain spread against tt, control acting (%)
     - within 15
     - -16.6 at slow, +21.3 at fast (missed, pending)
     - not run
   * - spread just on the idle / active side of the switch (%)
     - within 15
     - -16.6 to +20.1 / -17.5 to +21.4 (missed, pending)
     - not run
   * - spread with nominal passives (%)
     - within 15 (own rows)
     - -1.2 to +0.8
     - not run
   * - INL, 1000 to 20000 e (% of full scale)
     - at most 2
     - 0.20 to 0.31
     - 0.19 to 0.32
   * - gain at 1000 e against 5618 e, ideal pulses (%)
     - within 10 (own row)
     - -3.5 to -5.4
     - -3.5 to -5.5
   * - ENC, 100 fF detector (e rms)
     - at most 200 (stretch 130)
     - 71.0 to 74.3
     - 71.1 to 74.3
   * - baseline sigma, 30 mismatch samples (mV)
     - at most 15
     - 5.46
     - not run
   * - supply current with the reference, control idle (uA)
     - at most 40 at tt
     - 36.2
     - 36.2
   * - loop phase margin, closed pixel (degrees)
     - at least 60
     - 70.6 to 72.6, 68.1 to 74.8 over 30 samples at fast
     - 70.9 to 72.8, 68.6 to 74.3 over 30 samples at fast
   * - overshoot of csa_out over its reset ramp, 2 ns hit (%)
     - at most 3 (own row)
     - 0.28 to 1.00
     - 0.25 to 0.86
   * - buffer gain at the peak, out over csa_out
     - at least 0.95 (own row)
     - 0.962 to 0.966
     - 0.962 to 0.967
   * - buffer source beyond its 95% knee (mV)
     - at least 50 (own row)
     - 56 to 111
     - 56 to 111
   * - start-up to within 5 mV (us)
     - at most 200
     - 46.0 to 60.3
     - 45.9 to 59.4
   * - MF discharge beyond the leakage (nA)
     - 0.41 to 0.77 (own row), 0.2 to 2 over 30 samples at tt and slow
     - 0.54 to 0.64, 0.36 to 1.14 over 30 samples
     - 0.54 to 0.65
   * - pseudo-hit of a control switch at 0 and 70 C (e)
     - at most 100 (own row)
     - 53.7 to 99.9
     - 4.1 to 31.0 (bb65663)
   * - model against transistors, 5618 e peak (%)
     - at most 5
     - 0.35 to 1.22
     - 0.41 to 1.28
   * - model against transistors, 200 fF detector (%)
     - at most 5 (own row)
     - 0.64 to 1.45
     - 0.69 to 1.58
   * - charge left on Cin by finite gain, model (%)
     - at most 10 (own row)
     - 1.35 to 2.54
     - not read
   * - charge of the nominal hit over 30 samples (e)
     - 5449 to 5787 (own row)
     - 3225 to 11905 (missed, pending)
     - not run
   * - residual 5 us after the recovery bench's hit (%)
     - stretch, at most 5 after 20000 e
     - 9.1 to 15.0 for the drive's 19142 to 21334 e (stretch, missed)
     - 9.0 to 15.0

The ENC is an estimate from .noise (1 kHz to 1 GHz at out) over the gain of a hit in the
same run, because ngspice's devices are silent in a transient. The pulse peaks 75 to 95 ns
after the hit. The 60 ns aim is not reached, because the loop crosses near 8 to 11 MHz to
keep 70 degrees with the buffer's first follower on it. The extracted control raises the
pseudo-hit at fast and 70 C from 31 to 99.9 e, because the latch's y node still couples
0.66 fF into vbn, which the buffer's sink and the bias share, so that row has no margin.

Disturbances
------------

These figures are outside the specification's table and come from the disturbance
configuration, ``signoff sim runs/disturbance/disturbance.toml BENCH --corner C
--schematic`` at commit fa9aa5e (schematic blocks, the two-follower buffer with CC at 45
fF and a 24 um second follower, which moves these figures little). The supply source has 1
ohm in series and 1 ns edges. Excursions are out's largest move within 5 us of the step,
in electrons of the same run's gain, positive where out falls like a hit.

.. list-table:: Supply steps (e)
   :header-rows: 1

   * - step
     - tt
     - slow
   * - +1 mV
     - -654
     - -673
   * - -1 mV
     - +669
     - +684
   * - +10 mV
     - -5355
     - -5808
   * - -10 mV
     - +7021
     - +7069

A 1 mV step gives a pseudo-hit of about 660 e, near the 1000 e threshold, and a 10 mV
falling step more than the 5618 e hit. Out settles about 1.03 mV away per mV of supply.

.. list-table:: Total detector leakage that stops the pixel (nA)
   :header-rows: 1

   * - limit
     - tt
     - slow
     - fast
   * - the 5618 e hit misses its 5 us return
     - 0.457
     - 0.397
     - 0.431
   * - no return within 30 us (the pixel stops)
     - 0.632
     - 0.566
     - 0.618

MF's saturation current (about 0.6 nA beyond the leakage) sets both limits, so a sensor
leaking more than about 0.4 nA needs the leakage compensation planned for a later change.
The recovery bench drives the injector with one fixed 10.4 uA pulse for 30 ns, so its charge
moves with the corner. It measures 19997 e at tt, 19142 e at slow and 21334 e at fast, and
the residual 5 us later is 9.1, 14.5 and 15.0% (``signoff sim`` of the recovery bench at
c960300 with core, bias and control extracted and the buffer's schematic, the same
residuals as the figures table). The slow and fast residuals are for those
charges, below 20000 e at slow and above it at fast, and not for 20000 e. The return at 5 us
lies near the end of MF's discharge ramp, so a few percent of charge moves the residual by
several points. With the drive set to 10.8 and 10.9 uA at slow (19920 and 20115 e) the
residual is 17.3 and 18.0%, and with 9.75 uA at fast (20023 e) it is 10.7% (``signoff sim``
at c960300 on a copy of the recovery bench with that drive). The stretch row stays
missed, worst at slow.

Model
-----

The model (tahpixelcharge/model.py) is the two-pole gain A(s) = A0/((1 + s/p1)(1 + s/p2))
in the closed loop Vout/I = -A/(s Cin + (1 + A)(s Cf + gf)), followed by the buffer's
transfer curve and its pole. MF is a conductance gf for small signals and a saturation
current for large ones, i = Isat (1 - exp(-gf v/Isat)), so a large hit returns as a ramp.
Hits are solved in time with these nonlinear parts, and noise and small responses use the
transfer functions.

Its parameters come from block runs at the same corner (benches/model_blocks.sp and
benches/model_buffer.sp), through the netlist that signoff simulates:

* A test current into in gives A = -v(csa_out)/v(in) and the input admittance Y. Cf and gf
  are the least-squares solution of Y = s Cin + (1 + A)(s Cf + gf), and A0 is the magnitude
  of A at 100 Hz. Cin, p1 and p2 are then fitted together so that the model's response to a
  30 ns pulse matches the transistors' small-signal pulse, -A/(Y + s Cx) from the same run,
  with Cx of 0 and of 100 fF. A is not a two-pole shape below 30 kHz, and Y sees Cin only
  above about 10 MHz, so a fit to A or Y alone held at 100 fF and missed at 200 fF.
* A slow ramp of the test current gives MF's curve. Isat is MF's current, less the ramp's
  charging currents, where v(in) - v(csa_out) has risen 0.3 V.
* A copy of the buffer on the pixel's vbn, its input ramped down 0.9 V, gives the
  buffer's curve. Its pole is where the pixel's own buffer is 3 dB down.
* Two .noise runs, with 100 fF and with 300 fF at in, give a series noise density (at the
  input device) and a parallel one (into in) at each frequency.

The model bench prints its fitted parameters in every sign-off run. In the runs behind
RC9 (schematic core, commit 380d575) the fitted Cf is 5.84, 7.21 and 4.68 fF at tt, slow
and fast, about 0.32 fF above the drawn MIM at each corner, and A0 is 1256, 1439 and 1143.
With the core, bias and control extracted the model's 5618 e peak is within 1.22% of the
transistors' at every corner, and within 1.45% with 100 fF more on in (8675c71).

Records too long for CI
-----------------------

These tables are written by ``make enc-sweep`` and ``make linearity-record``, which run the
model bench and the transistor bench at each corner and record any failure in the table.
They and the plots below were rerun on this design at commit 3ace1ce, with the core, bias
and control extracted and the buffer as its schematic. The linearity record failed at fast,
because the model's buffer curve (a copy of the buffer ramped 0.9 V down) does not reach
the core's swing there, and the table keeps that failure.

.. include:: records/enc_sweep.rst

.. include:: records/linearity_record.rst

Plots
-----

The plots are made by ``make plots`` (tahpixelcharge/plots.py) from the record tables and
from three hit runs on the extracted core.

.. image:: plot_hit_corners.png

.. image:: plot_linearity.png

.. image:: plot_enc_sweep.png

.. image:: plot_noise_spectrum.png

Layout
------

Every block is drawn by a short Magic script (layout/csa_core.tcl, csa_buffer.tcl,
csa_bias.tcl and csa_control.tcl, with their shared primitives in layout/primitives.tcl),
which places one-finger units from the kit's generators and wires them. Each block passes
DRC in both decks, LVS and capacitance-only extraction in its own configuration in
signoff/. The core, bias and control are simulated extracted in the pixel. The buffer is
simulated from its schematic there (open items).

.. list-table:: Drawn area, from signoff's LVS check
   :header-rows: 1

   * - block
     - width x height (um)
     - area (um2)
   * - csa_core
     - 71.5 x 32.9
     - 2354
   * - csa_buffer
     - 36.9 x 30.8
     - 1138
   * - csa_bias
     - 34.7 x 16.6
     - 577
   * - csa_control
     - 94.2 x 23.3
     - 2201
   * - front end, four blocks
     -
     - 6270
   * - reference design's CSA and corner control
     - 65 x 25 and 38 x 21
     - 1625 and 798, 2423 together

The reference figures are those of "Design of a Charge Sensitive Amplifier for Particle
Detection Application in BCD 180 nm Technology", section 3, "The Layout and the Simulation
Results". The core meets its own row (at most 2423 um2), and the whole front end takes 2.6
times the reference design's two blocks. The core's M0 and MR0 array with its dummies takes
about 950 um2, and the control's L=20 stacks and MOS capacitors most of its area, with
room left in its sensing and ML rows.

.. list-table:: Matching as drawn
   :header-rows: 1

   * - devices
     - pattern (A the first, B the second, D a dummy of the same length)
   * - M0 and MR0, 4/8 um units
     - three rows, D A A B A A D / D B A B A B D / D A A B A A D
   * - M1 and MR1, 5/0.2 um units
     - D A B A A B A D
   * - M3 and MR3, 4/2 um units
     - D A B A D
   * - MF and MD1 to MD20, 0.42/0.5 um units
     - one row at 1.5 um pitch, D, MD1 to MD10, D, then MF between MD-kind dummies, then D,
       MD11 to MD20, D. MF keeps a well of its own, because its body is on in and the
       diode units' body on rin, so the step to the diode wells is 2.75 um
   * - buffer M2 and MPD, 10/1 um units
     - D A B A B A B A B A B A D, both centroids on the middle unit
   * - buffer M4 and MNB, 4/2 um units
     - D A A A A B A A A A D
   * - bias MNref and MNp, MPd and MPc, 4/2 um units
     - D A B D in each
   * - control MK1 to MK4, 4/2 um units
     - D A A A A D, with the sensing devices and the first inverter stacked over each other
       in one orientation

The buffer's second follower (M3) sits in an isolated p-well inside a deep n-well tied to
vdd, with its body on out. In the control a met2 plate on vss shields MBN's vbn gate from
the latch's x and y columns.

.. image:: csa_core_layout.png

.. image:: blocks_layout.png

Open items
----------

These stay in signoff/pending, measured and printed at every run.

.. list-table::
   :header-rows: 1

   * - item
     - best figure
     - reason
   * - gain_spread, switch_idle_side, switch_active_side
     - -16.6% at slow, +21.3% at fast (core, bias and control extracted, 8675c71)
     - the kit's MIM moves Cf by +25.1% and -21.3%, and a raise-only control can lift slow
       by at most 8% against fast; five attempts recorded, a per-pixel gain trim is the
       way to meet them
   * - injected_charge_mismatch
     - 3225 to 11905 e over 30 samples (8675c71)
     - a 1:100 mirror reset to the supply cannot hold 3% with the pulse's charge; three
       attempts
   * - the drawn buffer in the pixel
     - overshoot 4.5 to 5.3%, fast peaking 101.5 ns (every block extracted, commit
       1bb423f), loop margin 65.5 to 66.6 degrees at the corners and 61.5 degrees in the
       worst of 30 samples at fast (all four blocks extracted, ``signoff sim`` of the loop
       bench at c960300)
     - the buffer's wells put 69 fF on raised and the drawn buffer lowers the loop's
       margin, so the pixel simulates its schematic. With the drawn buffer the own row
       loop_mismatch_fast fails: a reviewer's draw of 30 samples at fast falls below 60
       degrees, and ours holds by only 1.5 degrees. The specification's loop row holds
   * - peaking of large hits (design review RG2)
     - 98 ns at tt and 117 ns at fast for 20000 e (schematic, review run)
     - the second follower's fall is set by its 8 uA sink
   * - front end area
     - 6270 um2 against 2423 um2
     - the core meets its own row, the four blocks together do not
   * - crossings of the ranges
     - see the crossings record
     - swing at ss with low passives (INL, three attempts), the MIM's spread (gain
       spread). The 4.85% INL at ff, 0 C, 1.7 V comes from a fit that reaches past 20000 e,
       so it is not the row's figure at that crossing
