Loop crossing attempts
======================

The loop's phase margin read 59.4 degrees at ss, 70 C, 1.7 V with high passives (the
crossing ss_hot_low_supply) against the 60 of loop_stability, with a 160 um follower on
twelve P units. Every figure here is from the pixel with csa_core extracted, the loop bench
on the core's schematic leaves with the extraction's wire totals.

Analysis
--------

The follower's gate hangs on csa_out. Its Cgs is bootstrapped only as far as the follower
tracks, so below the follower's own pole into the 1 pF load it adds lag at the loop's
crossover (11.3 MHz at that crossing). A narrower follower has less Cgs but a larger VSG,
which squeezes the P source, and a larger source current raises the follower's gm and its
pole but lifts its source towards the supply.

Attempt 1: a narrower follower
------------------------------

* Change: the follower at 140 um instead of 160 um, on twelve P units.
* Run: the loop bench at the six crossings and the hit at tt (design notes, buffer source
  at a lower density cost the loop).
* Figures: 60 degrees or more at every crossing, 119.98 mV at tt against the 120 of
  hit_amplitude.
* Reading: the follower then passes less of csa_out. Not kept.

Attempt 2: fourteen P units
---------------------------

* Change: the buffer's source as fourteen P units (W=56, nf=14) with the 160 um follower.
* Run: ``signoff sim`` of a copy of the project at commit c0d476b with only this change,
  loop at ss_hot_low_supply, hit and power at tt.
* Figures: 64.3 degrees at ss_hot_low_supply (crossover 11.6 MHz), 117.6 mV at tt, 38.8 uA.
* Reading: the loop is better damped, so csa_out no longer overshoots as far (core peak
  138.6 against 145.2 mV) and the hit misses 120 mV. Not kept.

Attempt 3: thirteen P units
---------------------------

* Change: thirteen P units (W=52, nf=13).
* Run: the same copy, loop at ss_hot_low_supply and hit at tt.
* Figures: 61.7 degrees at ss_hot_low_supply (crossover 11.5 MHz), 120.31 mV at tt.
* Reading: both rows are met, the hit with 0.3 mV to spare. Kept at commit 50d6463. The
  loop and hit at all six crossings are in the crossings record.
