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

Every figure comes from one of these runs. Extracted means the pixel with csa_core drawn
and extracted (capacitance only) and the other blocks as schematics. Schematic means the
same pixel with csa_core's two leaves as schematics with estimated wire loads. The model
bench runs in the same sign-off run, so its figures at 18377d7 are those of the model runs
at 50d6463, the last commit that changed the circuit. signoff's own table labels every row
"met on the schematic", because three of the four blocks are schematics.

.. list-table:: Runs
   :header-rows: 1

   * - run
     - what was run
   * - CI 18377d7
     - ``signoff run signoff/tahpixelcharge.toml`` inside ``.ci/run`` on a clean clone with an empty HOME at commit 18377d7 (extracted), its table kept in runs/ci/tahpixelcharge_18377d7.md
   * - schematic 18377d7
     - ``signoff sim signoff/tahpixelcharge.toml hit --corner C --schematic`` at commit 18377d7, printed output in runs/hit/hit_schematic_18377d7.txt
   * - model 50d6463
     - ``signoff sim signoff/tahpixelcharge.toml model --corner C`` at commit 50d6463, printed output in runs/model/model_50d6463.txt
   * - records 90f1dcf
     - ``make enc-sweep`` and ``make linearity-record`` at commit 90f1dcf, tables in doc/records

.. list-table:: Figures at the three corners
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
     - source and run
   * - peak output for 5618 e (mV)
     - at least 120 at tt, 102 at every corner
     - 120.3
     - 104.5
     - 137.4
     - extracted, CI 18377d7
   * - peak output for 5618 e (mV)
     - 
     - 129.2
     - 110.7
     - 149.1
     - schematic, schematic 18377d7
   * - peak output for 5618 e (mV)
     - 
     - 120.7
     - 105.5
     - 135.5
     - model, CI 18377d7
   * - model against transistors, peak for 5618 e (%)
     - at most 5
     - 0.28
     - 0.96
     - 1.39
     - model and extracted, CI 18377d7
   * - charge gain (uV/e)
     - 
     - 21.42
     - 18.60
     - 24.46
     - extracted, CI 18377d7
   * - return within 5% of a 5618 e hit (us)
     - at most 5 at tt
     - 1.06
     - 1.18
     - 1.00
     - extracted, CI 18377d7
   * - gain spread against tt, control acting (%)
     - within 15
     - 0
     - -13.2
     - +14.2
     - extracted, CI 18377d7
   * - spread just on the idle side of the switch (%)
     - within 15
     - -1.2
     - -13.2
     - +8.6
     - extracted, CI 18377d7
   * - spread just on the active side of the switch (%)
     - within 15
     - +1.0
     - -11.4
     - +14.4
     - extracted, CI 18377d7
   * - spread with nominal passives (%)
     - within 15 (own row)
     - 0
     - +5.2
     - -5.0
     - extracted, CI 18377d7
   * - INL, 1000 to 20000 e (% of full scale)
     - at most 2
     - 1.45
     - 1.41
     - 1.25
     - extracted, CI 18377d7
   * - INL, 100 charges from 1000 to 20000 e (% of full scale)
     - 
     - 0.80
     - 0.71
     - 0.83
     - model, records 90f1dcf
   * - ENC, 100 fF detector (e rms)
     - at most 200 (stretch 130)
     - 65.1
     - 64.6
     - 70.8
     - extracted, CI 18377d7
   * - ENC, 100 fF detector (e rms)
     - 
     - 65.7
     - 64.6
     - 72.4
     - model, CI 18377d7
   * - ENC, 400 fF detector (e rms)
     - 
     - 133.7
     - 123.8
     - 168.4
     - model, records 90f1dcf
   * - charge left on Cin by finite gain (%)
     - at most 10 (own row)
     - 3.18
     - 1.99
     - 6.77
     - model, CI 18377d7
   * - baseline sigma, 30 mismatch samples (mV)
     - at most 15
     - 3.14
     - 
     - 
     - extracted, CI 18377d7
   * - supply current with the reference, control idle (uA)
     - at most 40 at tt
     - 37.9
     - 
     - 
     - extracted, CI 18377d7
   * - residual 5 us after a 20000 e hit (%)
     - stretch, at most 5
     - 0.005
     - 0.006
     - 0.005
     - extracted, CI 18377d7
   * - loop phase margin (degrees)
     - at least 60
     - 71.9
     - 64.6
     - 74.0
     - schematic leaves with the extraction's wire totals, CI 18377d7
   * - peaking of the feedback replica's loop (dB)
     - at most 1 (own row)
     - 0
     - 0
     - 0
     - schematic leaves with the extraction's wire totals, CI 18377d7
   * - start-up to within 5 mV of the baseline (us)
     - at most 200
     - 46.1
     - 50.5
     - 61.4
     - extracted, CI 18377d7
   * - MF discharge beyond the leakage (nA)
     - 0.72 to 1.34 (own row)
     - 1.03
     - 0.96
     - 1.11
     - extracted, CI 18377d7
   * - MF discharge over 30 mismatch samples (nA)
     - 0.2 to 2 (own row)
     - 0.80 to 1.49
     - 
     - 
     - extracted, CI 18377d7
   * - pseudo-hit of a control switch at 0 and 70 C (e)
     - at most 100 (own row)
     - 5.2, 3.7
     - 5.4, 3.2
     - 5.2, 19.1
     - extracted, CI 18377d7
   * - control turn-on and turn-off (C)
     - inside 0 to 70 at fast (own row)
     - idle
     - idle
     - 52 and 39
     - extracted, CI 18377d7

The ENC is an estimate from .noise (1 kHz to 1 GHz at out) over the gain of a hit in the
same run, because ngspice's devices are silent in a transient. Each of the specification's
rows and our own rows above is met at the three corners.

Baseline step of the corner control
-----------------------------------

When the control switches, its extra sink current moves the gain stage's operating point
and the output settles at a new baseline. The control_switch bench starts the latch in the
state it leaves and releases it, so each run shows one switch. At tt and slow, and at fast
at 0 C, that is the control turning off, and at fast at 70 C turning on (CI 18377d7,
extracted).

.. list-table:: Settled baseline step of out at a control switch (mV)
   :header-rows: 1

   * - corner
     - 0 C
     - 70 C
   * - tt
     - +9.9 (turning off)
     - +11.3 (turning off)
   * - slow
     - +10.1 (turning off)
     - +11.4 (turning off)
   * - fast
     - +9.7 (turning off)
     - -11.1 (turning on)

A step of about 11 mV is some 500 e of baseline. The extra sink's gate is slowed to over
10 us, so within 200 ns the output moves by at most 19.1 e (the pseudo-hit row).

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

.. list-table:: Model parameters (model 50d6463)
   :header-rows: 1

   * - parameter
     - tt
     - slow
     - fast
   * - A0
     - 666
     - 894
     - 369
   * - p1 (kHz)
     - 297
     - 259
     - 495
   * - p2 (MHz)
     - 26.4
     - 27.8
     - 22.7
   * - Cin with the detector (fF)
     - 125.9
     - 125.9
     - 126.3
   * - Cf (fF)
     - 6.04
     - 7.35
     - 4.90
   * - gf (nS)
     - 38.0
     - 37.3
     - 36.0
   * - Isat (nA)
     - 1.035
     - 0.966
     - 1.058
   * - buffer gain at rest
     - 0.824
     - 0.838
     - 0.815
   * - buffer pole (MHz)
     - 28.2
     - 29.2
     - 27.0

The model's peak for 5618 e is within 1.4% of the transistors' at every corner. Its pulse
peaks 5 to 13 ns later than the transistors' (79.0 against 68.5 ns at tt). The
transistors' pulse also has a notch 40 to 100 ns after its peak that the model does not
have (design notes, notch after the peak of a hit). The model's Isat and the reset bench's MF discharge agree within 1% at tt and slow, but at
fast Isat is 1.058 nA against 1.112 nA (model 50d6463, CI 18377d7). The reset bench takes
the current from a DC sweep, the model from a 100 us ramp, and a trial ramp of 1 ms gave
1.059 nA, so a node slower than 1 ms that only the DC sweep settles is the likely cause. It
was not traced. The model's INL is below the transistors' (0.80 against 1.45% at tt) because it holds the
buffer's curve but no large-signal change of the gain stage.

Records too long for CI
-----------------------

These tables are written by ``make enc-sweep`` and ``make linearity-record``, which run the
model bench and the transistor bench at each corner and record any failure in the table.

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

These stay in signoff/pending, measured and unmet. They are crossings of the
specification's ranges beyond its three corners, where every row is met.

.. list-table::
   :header-rows: 1

   * - item
     - best figure
     - reason
   * - crossing-function-corners
     - 95.3 mV at ff with high passives, 91.5 mV at ff, 70 C, 1.7 V with high passives, against 102 mV (extracted, crossings record)
     - Cf at its high corner (-20% of gain) meets the fast process
   * - crossing-gain-spread
     - +27.9% (+29.8% on the active side) at ss with low passives, -20.8% (-24.5% on the idle side) at ff with high passives, against 15% (extracted, crossings record)
     - cap_mim_m3_1 alone moves Cf by -21% and +25%, which needs a per-pixel gain trim

The gain spread rows have three recorded attempts (runs/attempts/gain_spread.rst), whose
cause the function crossing shares. The function crossing has no attempts of its own
recorded, so it cannot yet stand at a release. The loop crossing was closed by the third of
its attempts (runs/attempts/crossing_loop.rst).
