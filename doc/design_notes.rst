Design notes
============

We log here every design failure met on the way, with its cause and its fix. Figures are
from the schematic unless a note says otherwise.

Bias did not start at power-up
------------------------------

The first csa_bias cascoded the branch that makes vbp with vcasn. After a 10 us supply ramp
the pixel drew 1.2 mA and ibias sat at 62 V in the power bench. vcasn comes from a pMOS fed
by vbp, and vbp came through a cascode gated by vcasn, so neither could start. The operating
point found the right state, which hid the fault. We dropped that cascode, so vbp follows
vbn alone. Its drain then sits at 0.7 V instead of 0.2 V, which moves the pMOS currents by a
few percent.

Injection mirror too slow and off ratio
---------------------------------------

A 1:100 mirror of wide units (W=1 to 4.2 um) needed 100 ns or more to charge its gate from
a 3 uA pulse, so a 30 ns pulse delivered almost nothing. A first try with one wide input
device against a 0.42 um output device gave seven times the intended current, because
narrow devices in this kit have another threshold. The bench mirror now uses identical
0.42/0.18 um units, and a hold switch pulls the gate to the supply between hits. At tt a
nominal 5618 e pulse delivers about 4400 e, which the figures use.

MF carried ten times its current
--------------------------------

MF's diode copy was first one device twenty times as wide as MF. Its narrow-width threshold
differs from MF's, so MF ran at about 10 nA and the output returned within 60 ns of the
peak. The diode copy is now twenty separate units of MF's own size.

Narrow long devices gave no solution at ss and 0 C
--------------------------------------------------

An nfet_01v8 of W=0.42 um and L=20 um in triode made every node NaN at the slow corner.
We keep narrow devices at L=12 um or less and stack two where more length is needed (the
MF tap).

Sensor started forward-biased
-----------------------------

In a power-up transient the 10 pF sensor decoupling capacitor started at 0 V and charged
through 10 Mohm. The detector's displacement current exceeded what MF can carry and the CSA
output stayed at the floor for over 100 us. The bench now starts that capacitor at 5 V,
because the sensor is biased before vdd ramps.

Noise analysis saved nothing
----------------------------

A save list made for the transients also applied to the noise analysis, which then had no
output to write. The noise bench saves everything for that analysis alone.

The weak corner is fast and hot
-------------------------------

The plan expected the gain stage to be weakest at the slow corner. Its open-loop run
(block bench gain) gave an A0 of 58 dB at tt, 61 dB at slow and 50 dB at fast, and the
lowest unity-gain frequency at fast (267 MHz against 312 MHz at tt). At ff and 70 C the
short input device and the load lose output resistance. The loss of closed-loop gain is
then about 8% at fast. The corner control is aimed at that corner.

The input level sits higher than the plan's table
-------------------------------------------------

The plan's table of VSG came from diode-connected devices. In the circuit M1 sits at a
drain-source voltage near 1.6 V, and its short channel lowers VSG by drain-induced barrier
lowering. The rest level of in (and csa_out) is 1.23 V at tt, 0.95 V at slow and 1.60 V at
fast, against 1.13, 0.90 and 1.41 V in the table. At fast this leaves the buffer's current
source only 0.19 V. The follower is kept short (L=0.15 um) and wide so its own VSG drops
as much.

Buffer gain below the budget
----------------------------

The pMOS follower reaches a small-signal gain of 0.89 at tt (0.85 to 0.92 over corners)
against 0.95 in the budget, because its short channel gives gm/gds near 9, and a longer one
takes the headroom away. We raised its current from 2 to 4 uA, which lowers the ballistic
loss into 1 pF and gives 126 mV for 5618 e at tt on the schematic.

Control latch could not reach ground
------------------------------------

The first threshold for the fast corner stacked a diode under the comparing nMOS. The latch
node x then could not fall below the diode voltage (0.7 V), the second inverter barely
switched, and the hysteresis vanished. A source follower now shifts V_CNTL down by one VGS
ahead of the comparing nMOS, which pulls x to ground.

Operating points do not show the hysteresis
-------------------------------------------

With node sets for either state, the operating point of the control gave the same state at
every temperature, and sometimes a latch level between the rails. A .dc temp sweep behaved
the same. The spread command therefore runs a 60 us transient at each temperature from a
supply where one state is the only one (1.2 V for idle, 2.2 V for active), and reads the
latch at its end. This shows a band of 14 C at ff and 1.9 V.

A resonance in the open loop at fast
------------------------------------

With the control active at fast, the loop bench showed a peak near 1.3 MHz where the loop
gain is about 100, with vbp and ctl moving 20 to 30 times the injected signal. With the loop
open, csa_out swings with the full open-loop gain and kicks vbp through the Cgd of M3 and
the buffer's current source, and ctl follows through the control's feed. The closed-loop
transimpedance showed no peak. We put a 0.85 pF MOS capacitor on vbp and a 2 pF one on ctl,
which lowers the peak to about 5, and the phase margin at the crossover is 72 degrees.
These capacitors also lowered the fast corner's gain by 6%, which the undamped coupling had
raised.

Overlapping symbols shorted nets
--------------------------------

A device placed on top of another in the control schematic joined its pins to the other's
nets, and xschem returned 10 while still writing a netlist. The Makefile treats any
non-zero return as a failure, which caught it.

Sink noise dominated the ENC
----------------------------

The noise bench's device shares at tt put 45% of the output noise power in M0, 22% in the
vcasn diode and its feed, 11% in M1 and 10% in MF, for an ENC of 80 e. M0 ran at a gm/Id of
20 from the shared vbn. It now runs as ten 4/8 units at gm/Id 13 from a local 4/8 diode fed
by one P unit, through a 20 Mohm gate filter, and vcasn carries a 1.7 pF MOS capacitor. The
ENC is 65 e at tt, with M1 at 15% and the sink path at 40% of the power. This costs 1.2 uA
and about 450 um2 of gate area.

Control turn-off kicked ctl
---------------------------

With the latch and the ctl feed on the same local bias copy lbp, the control_switch bench
read 529 e at fast and 0 C and 439 e at slow and 70 C when the latch turned the control
off. The edge of x kicked lbp by 5 mV, the feed (still on at that moment) passed it to ctl as
3 mV, and the four sink units turned that into a fold current step. A fold current step
acts as an input offset, which reaches csa_out times one plus Cin over Cf. The feed now has
its own bias copy lbf, and the same cases read 6.3 e and 5.9 e.

Bootstrapped buffer squeezed its source
---------------------------------------

We tried to hold the follower's drain one nMOS VGS below out, so its drain-induced barrier
lowering would cost no gain. Its VSD fell from 1.6 to 0.6 V, which raised its VSG by 60 to
75 mV, and the current source fell into triode (0.10 V across it, block gain 0.75). A
current source at a quarter of the reference density did not recover it. We went back to
the plain follower, 200 um wide at L=0.15, which passes 0.86 of csa_out at the peak at tt.

Buffer current near the power limit
-----------------------------------

Eight P units in the buffer's current source brought the pixel to 39.0 uA at tt, against
40 uA. Six units give the same peak (137.4 mV at tt against 135.8 mV) at 37.0 uA.

Hits did not bracket the linear range
-------------------------------------

The injector delivers about 79% of its 1:100 share and turns on late, and both move with
the corner. With the first drives the linearity hits spanned 1190 to 20357 e at tt and
1555 to 19100 e at fast, and the hit bench gave 4433 e for its 5618 e pulse. The smallest
drive is now 0.8 uA and the largest 13 uA, which gives 864 to 20620 e at fast, and the hit
bench drives 3.7 uA for 5674 e at tt. The INL measurement fails where the hits leave either
end of 1000 to 20000 e uncovered.

Top hit clipped at ss with low passives
---------------------------------------

With one top drive, the largest linearity hit reached 22783 e at ss with low passives, and
csa_out fell to the fold node, so the INL read 4.38%. The fit now stops at the first hit
beyond 20000 e, from two top drives (12 and 13.5 uA), which gives 2.73% there. Even a
20000 e hit swings csa_out by 0.73 V at that crossing, against 0.72 V between its rest and
the fold node. Lowering vcasn would leave M0 only 34 mV above saturation at ff, 0 C,
1.7 V. After the loop repair the INL there reads 1.29% on the extracted core. We have not
separated how much of that change comes from the buffer and how much from the core.

Operating point left the power-up state
---------------------------------------

At ff, 70 C, 1.8 V the noise bench's operating point found the control idle where its
power-up transient left it active, inside the hysteresis band, and the bench refused the
case. The bench now sets the latch's nodes to the power-up state before the operating
point.

Wide buffer cost the loop's phase margin
----------------------------------------

After the buffer's follower went to 200 um, the loop bench read 51 degrees of phase margin at
tt against 60, down from 72 in the first cut. With the loop's crossover near 8 MHz, the
follower's Cgs against its 1 pF load shows csa_out a negative conductance of about
omega squared times Cgs times CL over gm, which adds phase lag at the crossover. With a
0.1 pF load the same loop read 68 degrees. A damping RC on csa_out or a larger csa_out
capacitance bought the margin back only by losing 10% or more of the peak, and part of the
wide buffer's peak was the loop's overshoot. We run the follower at 160 um on twelve P units
(14 uA), which reads 68.4, 62.1 and 65.2 degrees at tt, slow and fast, and pay for the
current by halving the feedback replica, whose MF spread over 30 mismatch samples stays at
0.79 to 1.39 nA.

Extracted core below the schematic
----------------------------------

The first extraction gave 7% less gain than the schematic without wire loads: 0.19 fF of
coupling from in to out beside the MIM (3%), the wiring on out (3%) and junction geometry
(2%). The schematic's estimate had held only the coupling. Running the out column on met3
above the load strip brought the coupling to 0.148 fF. The block fixture now carries the
extraction's totals for the loop and replica benches.

Control step too large once Cf is low
-------------------------------------

With the twelve-unit buffer, the spread bench at fast read +18.7% for gain_spread and +18.8%
on the active side. At ff and 70 C the control's 4.3 uA lifts the transistor part from -9.8%
to -2.7%, and with Cf at its low corner that lift carries the total past 15%. A feed of
0.3 uA (the sink then adds 1.9 uA) reads +14.8% and +15.0%, and the transistor part still
rises to -5.7%.

Buffer source at a lower density cost the loop
----------------------------------------------

The second review found the buffer's twelve P units within 7 mV of saturation at slow
(block gain 0.80 at rest). We tried the source at a quarter and at a third of the reference
density from a local diode fed from vbn. Its VSD rose to 0.145 V at tt, but the loop read 52
to 59 degrees at tt, because the larger source carried less current or, sized up, again
squeezed itself. We kept the twelve units on vbp. A 140 um follower meets 60 degrees at every
crossing but gives 119.98 mV at tt against 120, so we kept 160 um. Later, thirteen P units
held 61.7 degrees at ss, 70 C, 1.7 V with 120.31 mV at tt, and fourteen lost the hit
amplitude (loop crossing attempts).

Two-pole fit too slow for the hit
---------------------------------

The first model fitted p1 and p2 to the measured open-loop gain with every point weighed
alike. The gain stage's A has a bump near 180 kHz and falls slower than 1/f from 1 to 10
MHz, and the fit traded the crossover for the low band. The model's pulse peaked at 93 ns
against the transistors' 70 ns and its peak was 4.3% low at tt on the extracted core (trial
runs of the model bench with ``signoff sim`` before commit d625886). We
now weigh each point by 1/abs(1 + T), the share by which an error in A moves the closed loop,
and hold A0 at the 100 Hz value. The peak is then 1.1% low at tt.

Buffer gain at rest misjudged the hit
-------------------------------------

The buffer's small-signal gain is 0.83 at tt, but the follower's source sits near the
supply at rest, so its slope is 0.71 above rest and 0.89 from 50 mV below (a DC sweep of
the buffer copy at tt in the same trial runs, extracted core). A model with the gain at
rest read the buffer 3% low for a 5618 e hit. The model now takes the
buffer's whole transfer curve from a ramped copy of the buffer, and a pole.

DC sweeps stalled once MF saturated
-----------------------------------

The model's block run first swept a DC test current through MF to 3 nA, as the reset bench
does. Beyond MF's saturation csa_out rails, and every point then needed gmin and source
stepping. At slow the sweep ran for over 20 minutes, and a DC sweep of the buffer copy took
2 minutes for the same reason (trial runs of the model bench at slow on the extracted core,
before commit d625886). Both are now slow transient ramps (100 us for MF, 20 us for
the buffer), and the model bench takes well under a minute at each corner. The ramp's
charging of Cin and Cf is taken off MF's current.

Notch after the peak of a hit
-----------------------------

Every corner's pulse falls past its settled level and comes back within 40 to 100 ns of the
peak (144.7 mV at csa_out at 60 ns, 125 mV at 100 ns, tt, extracted, with the buffer's
source still at twelve P units, at commit c0d476b). A probe run of the hit
deck at tt with v(in), vbp, vcasn and MF's gate saved shows v(in) moving from -0.3 to +0.6 mV
in that window, while vbp dips 2.4 mV and vcasn rises 1.4 mV with the output's swing. MF's
gate moves only 2 mV, about 6% of its current. A millivolt at in is about 22 mV at csa_out,
because Cin is 21 times Cf, so a kick of the bias lines through the gain stage's input
offset is the likely path. It is not proven. Holding vbp with 100 pF in a trial made the
overshoot larger (csa_out at 159 mV, out 137.5 mV), so vbp alone is not the cause. The probe
decks were scratch runs and are not kept. The notch is not fixed. The overshoot is part of
the peak that the hit rows read. The model, which has no such path, read 1.1% low at tt
then, and reads 0.3% high with thirteen P units.

The notch was the buffer's load ringing the loop
------------------------------------------------

The notch above is the loop ringing. A trial with the buffer's 1 pF load cut off by 1 Mohm
(scratch run at commit 0ab8a92, schematic) gave a smooth csa_out with no overshoot. A
double-injection loop gain measured at the core's output gave 77 degrees with the load cut
off and 51 degrees with the buffer loaded, at tt. The 1 pF load makes the follower's source
lag its gate near the loop's crossover, so the follower's gate capacitance draws a current
that leads the output and takes phase from the loop. A gate resistor of 1 to 10 kohm did
nothing, because the lag needs megaohms to cancel. A 300 fF capacitor on the core's output
(CC) and 5 uA in the follower bring the loop to 60 degrees or more at every corner on the
extracted core.

Buffer headroom fought MF's tap at slow
---------------------------------------

With M1 at 0.15 um, in rests so high at fast (M1 needs only 0.29 V of gate drive there)
that no pMOS follower long enough for a gain of 0.95 leaves its source any headroom. A 0.18
um M1 with a bootstrapped 0.18 um follower gave the source 96 mV at slow, 13 mV beyond its
95% knee (buffer block bench, schematic). A lower in is what the follower needs, but MF's
gate sits a diode drop below in, and the tap that sinks its diode current then ran out of
room (vgf 0.13 V at slow). We moved both ends. M1 is 0.2 um long, MF and its diode units are
0.5 um long (0.07 V less gate drive at slow), and the follower is 320 um wide. The source
now has 66 mV beyond its knee at slow, and vgf rests 0.16 V above vss there. The shorter MF
matches worse (a single 0.42/0.5 unit), so its tap went up by a quarter, to 12.5 nA, to keep
the lowest of 30 samples above 0.2 nA.

The bootstrapped follower first made the loop worse
---------------------------------------------------

MC holds the follower's drain a fixed step above in, which lifts the follower's gain from
0.92 to 0.96 at the peak. Its first trial, with 60 fF on the output, lowered the loop's
phase margin from 60 to 55 degrees (scratch runs, schematic), since MC adds capacitance on
csa_out that moves with the follower. The loop was compensated with CC afterwards, and the
bootstrap stayed.

Extraction took 7% of the peak
------------------------------

The redrawn core at 1.51 um Cf gave 125.6 mV at tt for an ideal 5618 e pulse, against 134.7
mV on the schematic (core bench, run just before commit 0ff9b30). The extraction holds 0.27 fF
from in to the feedback side, in parallel with Cf, 40 fF on the output and 55 fF on fold.
We drew Cf at 1.45 um, which gives 132.9 mV at tt extracted.

The small-hit gain read a hit the injector never delivered
----------------------------------------------------------

At slow the linearity bench's lowest drive delivered 4 e, and the gain at 1000 e,
interpolated between it and the next hit, read +302%. The measurement now refuses hits more
than a factor of two from 1000 e, and the bench has three drives near 1000 e.

The noise bench lost the control's state at fast
------------------------------------------------

With the new buffer the control at fast switches near the top of the range, and the
operating point solved the control idle while power-up left it active, so the bench
refused to print. The node sets now include ctl itself, and the operating point keeps the
state that power-up reached (55.6 e at fast, extracted).

A follower on 1 pF takes its load's phase at any size
------------------------------------------------------

Without CC the loop had 48.6 degrees at 3 MHz with the 320 um follower, and the loop gain
dipped to -162 degrees near 1 MHz. The follower runs in deep weak inversion (its gate over
its own current crosses near 30 MHz), so its source lags the 1 pF well below the loop's
crossover, and its gate then draws a current that leads its voltage by less than 90
degrees: a capacitance of several hundred fF with a negative conductance of -8.6 uS at 10
MHz (input admittance runs of the buffer alone, schematic). That effective load is about
CL times the frequency over the follower's transit frequency, whatever its width, and a
resistor between source and load only isolates it above 1/(2 pi R CL), where out itself
gets slow (41 kohm gave 67.7 degrees but out peaked at 277 ns). We keep the 1 pF off the
first follower with a second one (next notes).

A dense follower took the swing of large hits
---------------------------------------------

A 20 um follower has a transit frequency high enough, but it needs 0.2 V more gate drive,
so we first lowered in with a 0.5 um M1. At tt, slow and fast the loop had 68 to 72 degrees
at 8 to 11 MHz, and the hit peaked in 84 to 90 ns, but INL rose to 2.3, 9.1 and 3.8%,
because csa_out then rested 0.64 V above vss at slow and a 20000 e hit drove it into the
fold cascode. MF's tap also ran out of room there (0.16 nA at slow, 0.48 nA with MF 0.25
um long). We put M1 back at 0.2 um and MF at 0.5 um, and built the buffer from two
followers instead, a pMOS one that lifts csa_out into a small node and an nMOS one in its
own p-well that brings it back down to drive the 1 pF (INL 0.24, 0.80 and 0.19%, schematic).

A wide bootstrap device reached the load through the follower's drain
---------------------------------------------------------------------

With a 10 um follower and a 40 um MC, the buffer's negative input conductance was nearly
three times that of a 5 um MC, and the loop lost 4.5 degrees at tt. MC's gate follows its source on the
follower's drain, and that drain sees the 1 pF through the follower's drain junction, so
MC's own gate capacitance lagged like the follower's. MC is now half the first follower's
width, and the first follower drives no load of its own.

The buffer bench read the sink for the source
---------------------------------------------

The first block bench for the two followers swept the copy's input and took the change of
its supply current as the first follower's source current. That current also held the
second follower's sink, whose output conductance moved it by more than the 5% the knee is
read at, and the margin came out at -0.37 V. The bench now sweeps a copy of the source and
its local gate diode alone, which must follow M2 and MPD of csa_buffer.

The drawn buffer brought back the overshoot
-------------------------------------------

With csa_buffer drawn and extracted in the pixel, the overshoot rose to 4.5, 5.3 and 4.8%
at tt, slow and fast, the loop fell to 66.5 degrees, and the fast corner's hit peaked at
101.5 ns (hit_clean and loop benches at commit 1bb423f with every block extracted). The
extraction puts 69 fF on raised, of which M1's n-well to the substrate is 15 fF and M2's
drains over the vdd well 16 fF, against none on the schematic, so the first follower's
pole moves down to the loop's crossover. Probe runs with these loads on the schematic
buffer showed that a wider first follower makes it worse (its gate loads csa_out more),
that a shorter one on twice the current mends the overshoot but costs the buffer gain at
fast (0.943), and that more CC costs the peaking time. With every block extracted
the worst of 30 samples at fast has 61.5 degrees (``signoff sim`` of the loop bench at
c960300), so the own row loop_mismatch_fast holds by 1.5 degrees in our draw and fails in
a reviewer's draw. The pixel therefore still simulates the buffer's schematic, and the
drawn buffer is signed off on its own. A first follower
with less capacitance on its source node, drawn as shared-diffusion devices, is the next
step.

The model's buffer curve stops short of the fast corner's swing
---------------------------------------------------------------

make linearity-record at 3ace1ce failed at fast with "the core swings beyond the buffer
curve". The model takes the buffer's transfer from a copy of the buffer whose input is
ramped 0.9 V down, and at fast the core's largest hits of the record swing further. The
record keeps the failure. A longer ramp in benches/model_buffer.sp is the fix, not made in
this change.

The recovery figures were not for 20000 e at slow and fast
-----------------------------------------------------------

The datasheet gave 14.5 and 15.0% at slow and fast as the residual 5 us after a 20000 e
hit. The recovery bench drives one fixed 10.4 uA pulse, and its charge is 19142 e at slow
and 21334 e at fast (``signoff sim`` of the recovery bench at c960300, core, bias and
control extracted, buffer schematic). With the drive set near 20000 e on a copy of the
bench the residual is 17.3 to 18.0% at slow and 10.7% at fast. The documents now give the
drive's charge beside each residual. The bench keeps its fixed drive, and the stretch row
stays missed.

The crossing INL at ff, 0 C, 1.7 V came from hits past 20000 e
---------------------------------------------------------------

The crossings record gave 4.85% INL at ff, 0 C, 1.7 V as a miss of the linearity row. The
bench fits up to the first hit beyond 20000 e, which was 24359 e at that crossing in the
first crossing linearity attempt (schematic, fa9aa5e), where csa_out reaches the fold
cascode. The documents now say that this figure is not the row's at that crossing. We have
no run of the fit over 1000 to 20000 e alone there.
