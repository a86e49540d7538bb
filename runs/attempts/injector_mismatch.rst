Injector mismatch attempts
==========================

The row injected_charge_mismatch holds the charge of the nominal hit through the bench's
1:100 injection mirror within 3% of 5618 e in each of 30 mismatch samples at tt. Every
figure is from the schematic of the pixel.

Analysis
--------

The mirror's ratio moves with the threshold difference of its output device and its input
devices. With the kit's pfet_01v8 mismatch of about 5.9 mV um over the square root of the
gate area, a 3% ratio over 30 samples needs about 40 um2 on the output device at an
overdrive near 0.4 V, and then 100 times that gate area on the input side, some 25 to 35 pF.
The hold switch resets the mirror gate to the supply before every hit, and a 30 ns pulse of
3.2 uA carries about 100 fC, so such a mirror never turns on within the pulse. Unequal
lengths cut the input side's area to that of the output, but the gate charge then still
exceeds the pulse's. A 1:100 mirror driven by the pulse current and reset to the supply
between hits cannot meet the row, so the clean-source hit (an ideal current pulse into in,
its charge measured through a probe) carries the mismatch figures of the amplifier instead.

Attempt 1: the present mirror, retuned
--------------------------------------

* Change: none to the mirror (w=0.42 l=0.18 output, m=100 input, one mismatch draw on the
  input). nominal_drive retuned to 3.33 uA for 5624 e at tt.
* Run: ``signoff sim signoff/tahpixelcharge.toml hit --corner tt --schematic --samples 30``.
* Figure: 2938 to 8982 e over 30 samples (sigma 1580 e), a factor of three.

Attempt 2: a follower on the mirror gate
----------------------------------------

* Change: large repeated units on both sides, with a source follower and a bias resistor
  driving the mirror gate, so the gate charge comes from the supply and not from the pulse.
* Run: the hit bench at tt on that injector, from a scratch copy of the fixture.
* Figure: no usable hit. Without a clamp the drive node fell to about -25 V, the gate
  overshot to about 0.2 V and the output current overshot. A length of 50 um would not load
  in the kit (no model bin).

Attempt 3: unequal lengths
--------------------------

* Change: output two w=0.42 l=12 devices in series (9.7 um2), input one w=4.2 l=2.4 device
  (10 um2), ratio 1:100, hold switch and drive as now.
* Run: ``signoff sim`` of a copy of the hit bench on that fixture at tt, schematic.
* Figure: the measurement refuses the hit, because 100 ns after the pulse the probe still
  carries 34% of the pulse current. The 0.17 pF of gate holds the charge past the pulse.

Status
------

Pending. The row is measured and printed at every run, and listed in signoff/pending. A
current-steering injector with a standing mirror current is the way to a 3% ratio, and it
is a change of the injection method that the specification states.
