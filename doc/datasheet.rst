TahPixelCharge datasheet
========================

TahPixelCharge is the charge-sensitive amplifier of one pixel of a hybrid silicon pixel
readout chip in SKY130. A folded-cascode gain stage integrates the sensor's charge on a
5.1 fF MIM capacitor, a subthreshold pMOS (MF) discharges it at a set current, a
bootstrapped pMOS source follower drives the pixel's output, and a corner control adds sink
current to the gain stage where it is weakest (fast and hot). The pixel's output falls by
about 24 uV for each electron collected, 134 mV for 5618 e at typical, peaks about 270 ns
after the hit and returns to its baseline in about 2 us.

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
     - buffered output, about 1.60 V at rest at typical, drives 1 pF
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

Every figure below comes from the sign-off run of ``.ci/run`` on a clean clone with an
empty HOME at commit b96c9a5 (its table is kept in runs/ci/tahpixelcharge_b96c9a5.md),
with csa_core drawn and extracted (capacitance only) and the buffer, bias and control as
schematics. Ranges run over tt, slow and fast unless a row says otherwise. signoff's own
table labels every row "met on the schematic", because three of the four blocks are
schematics.

.. list-table:: Figures at the three corners (extracted core, CI b96c9a5)
   :header-rows: 1

   * - figure
     - limit
     - value
   * - peak output for 5618 e through the injector (mV)
     - at least 120 at tt, 102 at every corner
     - 132.9 at tt, 112.2 to 162.4 over corners
   * - peak output for an ideal 30 ns, 5618 e pulse (mV)
     - at least 120 at tt, 0 to 70 C and 30 samples (own rows)
     - 129.8 to 134.0 over 0 to 70 C, 121.0 to 141.9 over 30 samples
   * - return within 5% of a 5618 e hit (us)
     - at most 5 at tt
     - 1.93
   * - gain spread against tt, control acting (%)
     - within 15
     - -15.6 at slow, +22.2 at fast (missed, pending)
   * - spread just on the idle side of the switch (%)
     - within 15
     - -15.6 to +18.9 (missed, pending)
   * - spread just on the active side of the switch (%)
     - within 15
     - -17.9 to +22.2 (missed, pending)
   * - spread with nominal passives (%)
     - within 15 (own rows)
     - -1.8 to +2.0
   * - INL, 1000 to 20000 e (% of full scale)
     - at most 2
     - 0.48 to 0.88
   * - gain at 1000 e against 5618 e (%)
     - within 10 (own row)
     - -2.7 to -10.2, missed at fast (pending)
   * - ENC, 100 fF detector (e rms)
     - at most 200 (stretch 130)
     - 51.0 to 56.0
   * - baseline sigma, 30 mismatch samples (mV)
     - at most 15
     - 5.62
   * - supply current with the reference, control idle (uA)
     - at most 40 at tt
     - 31.4
   * - loop phase margin, closed extracted pixel (degrees)
     - at least 60
     - 61.6 to 69.4
   * - overshoot of csa_out over its reset ramp, 2 ns hit (%)
     - at most 3 (own row)
     - -3.7 to -2.4
   * - buffer gain at the peak, out over csa_out
     - at least 0.95 (own row)
     - 0.978 to 0.984
   * - buffer source beyond its 95% knee (mV)
     - at least 50 (own row)
     - 66 to 120
   * - start-up to within 5 mV (us)
     - at most 200
     - 46.4 to 59.7
   * - MF discharge beyond the leakage (nA)
     - 0.41 to 0.77 (own row)
     - 0.54 to 0.65
   * - MF discharge over 30 samples at tt and slow (nA)
     - 0.2 to 2 (own row)
     - 0.226 to 1.282
   * - pseudo-hit of a control switch at 0 and 70 C (e)
     - at most 100 (own row)
     - 4.8 to 34.0
   * - model against transistors, 5618 e peak (%)
     - at most 5
     - 0.10 to 1.28
   * - model against transistors, 200 fF detector (%)
     - at most 5 (own row)
     - 0.41 to 1.01
   * - charge left on Cin by finite gain, model (%)
     - at most 10 (own row)
     - 1.36 to 2.49
   * - charge of the nominal hit over 30 samples (e)
     - 5449 to 5787 (own row)
     - 3500 to 12523 (missed, pending)
   * - residual 5 us after a 20000 e hit (%)
     - stretch, at most 5
     - 10.3 to 16.6 (stretch, missed)

The ENC is an estimate from .noise (1 kHz to 1 GHz at out) over the gain of a hit in the
same run, because ngspice's devices are silent in a transient. The pulse peaks 240 to 300
ns after the hit, later than the plan's 60 ns, because CC slows the loop to keep it damped
with the buffer's 1 pF load on it (design review, RC2 and RF5). Loop margin under mismatch
is not in CI and is open (design review, RF3).

Disturbances
------------

These figures are outside the specification's table and come from the disturbance
configuration, ``signoff sim runs/disturbance/disturbance.toml BENCH --corner C
--schematic`` at commit 380d575 (schematic core, buffer on 5 uA, Cf 1.45 um). The supply
source has 1 ohm in series and 1 ns edges. Excursions are out's largest move within 5 us of
the step, in electrons of the same run's gain, positive where out falls like a hit.

.. list-table:: Supply steps (e)
   :header-rows: 1

   * - step
     - tt
     - slow
   * - +1 mV
     - -584
     - -614
   * - -1 mV
     - +612
     - +637
   * - +10 mV
     - -4908
     - -5386
   * - -10 mV
     - +7048
     - +7103

A 1 mV step gives a pseudo-hit of about 600 e, near the 1000 e threshold, and a 10 mV
falling step more than the 5618 e hit. Out settles about 1.035 mV away per mV of supply
and is back within about 2 us of each step.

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
On the extracted core the model's 5618 e peak is within 1.3% of the transistors' at every
corner, and within 1.0% with 100 fF more on in (CI b96c9a5).

Records too long for CI
-----------------------

These tables are written by ``make enc-sweep`` and ``make linearity-record``, which run the
model bench and the transistor bench at each corner and record any failure in the table.
They and the plots below were made on the previous design (records 90f1dcf) and were not
rerun on this one.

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

csa_core is drawn by layout/csa_core.tcl, which places one-finger units from the kit's
Magic generators and wires them. It is 76.3 x 52.9 um (4037 um2), passes DRC in both
decks, LVS and capacitance-only extraction in signoff/csa_core.toml, and its extraction
holds 451 fF of wiring, of which 5.9 fF on in, 40 fF on out, 55 fF on fold and 0.27 fF
from in to the feedback side.

.. list-table:: Matching as drawn
   :header-rows: 1

   * - devices
     - pattern (A the first, B the second, D a dummy of the same length)
   * - M0 and MR0, 4/8 um units
     - three rows, A A B A A / B A B A B / A A B A A, with a dummy at each row end
   * - M1 and MR1, 5/0.2 um units
     - D A B A A B A D
   * - M3 and MR3, 4/2 um units
     - D A B A D
   * - MF and MD1 to MD20, 0.42/0.5 um units
     - two rows of ten diode units with a dummy at each end, MF at their centroid in a well
       of its own, since its body is on in and the diode units' bodies are on rin

.. image:: csa_core_layout.png

Open items
----------

These stay in signoff/pending, measured and printed at every run.

.. list-table::
   :header-rows: 1

   * - item
     - best figure
     - reason
   * - gain_spread, switch_idle_side, switch_active_side
     - -15.6% at slow, +22.2% at fast (extracted, CI b96c9a5)
     - cap_mim_m3_1 alone moves Cf by -19% and +25%, and the amplifier's own part is now
       within 2%; four attempts recorded, a per-pixel gain trim is the way to meet them
   * - small_hit_gain
     - -10.2% at fast (extracted, CI b96c9a5)
     - MF's small-signal time constant against a 300 ns peaking time; three attempts
   * - injected_charge_mismatch
     - 3500 to 12523 e over 30 samples (CI b96c9a5)
     - a 1:100 mirror reset to the supply cannot hold 3% with the pulse's charge; three
       attempts
   * - loop margin under mismatch (design review RF3)
     - 47.2 degrees in the worst of 30 samples at fast (review run)
     - the loop recovers phase through MF's zero just below its crossover
   * - crossings of the ranges
     - see the crossings record
     - Cf at its high corner meets the fast process (function), the MIM's spread (gain
       spread), swing at ss with low passives (INL)
