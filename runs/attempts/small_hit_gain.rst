Small hit gain attempts
=======================

The row small_hit_gain holds the gain at 1000 e within 10% of the gain at 5618 e, read
by the linearity bench between the two hits around each charge. It is missed at fast
only, where the loop is slowest and MF's current highest.

Analysis
--------

A hit small enough to keep MF out of saturation decays with MF's small-signal time
constant, Cf Ut over MF's current beyond the leakage, about 230 ns at fast. The pulse peaks
near 300 ns at fast, so a 1000 e hit loses about a tenth more of its peak than a 5618 e
hit, whose MF saturates. A lower MF current lengthens that time constant, but MF's
mismatch (a single 0.42/0.5 unit) then brings the lowest of 30 samples near the 0.2 nA of
reset_current_mismatch. A faster loop shortens the peaking time, but the fast corner's
phase margin is near 60 degrees already.

Attempt 1: MF near 0.47 nA
--------------------------

* Change: MF's tap at 10 nA (five P units in the tap's series stack), M1 0.18 um, CC 200
  fF, a 480 um follower on 3 uA.
* Run: ``signoff sim signoff/tahpixelcharge.toml linearity --corner fast --schematic`` and
  the reset bench with 30 samples at slow, on the schematic.
* Figure: -9.27% at fast, but the reset's lowest sample at slow was 0.206 nA against the
  0.2 nA row, and the loop had 53 degrees at fast.

Attempt 2: MF near 0.59 nA with CC at 300 fF
--------------------------------------------

* Change: the tap at 12.5 nA (four P units), M1 0.2 um, CC 300 fF, a 320 um follower on
  4 uA, Cf 1.45 um.
* Run: ``signoff sim signoff/tahpixelcharge.toml linearity --corner fast`` on the
  extracted core.
* Figure: -10.15% at fast (-7.04% at tt, -2.63% at slow). The reset's lowest sample is
  0.226 nA at slow and the loop has 60.1 degrees at fast.

Attempt 3: buffer on 5 uA
-------------------------

* Change: the buffer's source at five units (5 uA), which lifts the fast corner's phase
  margin to 61.6 degrees.
* Run: the same linearity run at fast on the extracted core.
* Figure: -10.16% at fast. The buffer's current does not move the small-hit loss.

Status
------

Pending at fast, measured and printed at every run. A reset whose small-signal time
constant is longer at the same saturation current (a different MF structure) is the way to
meet it.
