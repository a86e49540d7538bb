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
     - linearity bench at every corner, and at ss with low passives in the crossings run on
       the extracted core (crossings record)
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
     - control block bench (ctl_rise_us), control_switch bench (a released transient that
       starts the control in its other state, row control_pseudo_hit)
   * - DR9
     - The kit's MIM generator starts at 2 um, which is 9.2 fF.
     - minor
     - Cf is drawn by the core script as a 1.51 um square.
     - LVS of the drawn core (signoff/csa_core.toml), hit_amplitude on the extracted core,
       Cf of 6.03 fF at tt in the model's block run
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

Review of the first cut
-----------------------

The landed first cut was read as a design review, with runs of its benches at the
crossings of the specification's ranges (RV1 to RV7). After the repairs, a reviewer who was
given only the specification and the changed design read the five leaves, the core and the
pixel, ran the hit, noise, linearity, reset, startup, recovery, power and baseline benches
at corners and crossings, and hunted faults between the parts (RR1 to RR11). A second
reading of the same kind covered the half replica and the buffer that the loop repair
brought (RS1 to RS6). Figures are from the schematic with estimated wire loads unless a row
names the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - RV1
     - When the latch flips at ff and 1.9 V, out dips 21.6 mV within 175 ns, because the
       latch draws from the bias lines that the gain stage shares.
     - serious
     - The latch and the sink feed run from local copies of vbp and vbn (lbp, lbn), and the
       ctl feed from a copy of its own (lbf), each with a MOS capacitor. On the extracted
       core the largest change of out within 200 ns is at most 5.4 e for a turn-off (tt,
       slow and fast at 0 C, tt and slow at 70 C) and 18.9 e for the turn-on at fast and 70
       C.
     - control_switch bench, own row control_pseudo_hit (at most 100 e at 0 and 70 C at
       every corner), tests of the window measurement
   * - RV2
     - ENC is 92.6 e at tt, 80% of it from the fold sink and its bias.
     - serious
     - M0 is ten 4/8 units at gm/Id 13 from a local 4/8 diode, through a gate filter whose
       corner is near 9 kHz, and vcasn carries a 1.7 pF MOS capacitor. ENC is 63.4 e at tt,
       62.8 e at slow and 68.9 e at fast on the schematic (65.4, 64.6 and 71.0 e on the
       extracted core). M1 gives 16% and the sink path 43% of the output noise power at tt.
       Cost: 1.2 uA and about 450 um2 of gate.
     - noise bench at every corner and crossing, which prints input_share_pct and
       sink_share_pct
   * - RV3
     - The buffer passes 0.81 of csa_out at the peak, and the hit amplitude has 5% margin.
     - serious
     - The follower is 160 um wide at L=0.15 on thirteen P units, paid for by a half replica.
       A 200 um follower gave 137 mV but cost the loop's phase margin (51 degrees), and a
       bootstrapped drain and a lower-density source were tried and dropped (design notes).
       On the extracted core the hit gives 120.3 mV at tt, 104.5 mV at slow and 137.4 mV at
       fast (CI 18377d7), so the 138 mV aim is not reached. At ff with high passives it
       gives 95.3 mV against 102 mV, which is listed. The INL at ss with low passives is 1.29%.
     - hit bench (buffer_ratio), function_corners at the crossings, hit_amplitude on the
       extracted core
   * - RV4
     - The linearity hits span 1546 to 19020 e at fast, and the hit bench delivers 4409 e
       for its 5618 e pulse.
     - serious
     - Linearity drives from 0.8 to 13 uA, and the INL measurement fails when the hits leave
       either end of 1000 to 20000 e. The hit bench drives 3.7 uA and measures 5674 e at
       tt, printing peak_raw_mv beside peak_mv.
     - tests of the range check (either end, both orders), linearity bench at every corner
       and crossing, hit bench charge_e
   * - RV5
     - MF's net discharge spans 0.39 to 0.73 nA over corners and crossings, from a tap that
       is no ratio of the reference.
     - moderate
     - MF's gate comes from a ratio tap (five P units in series into an N diode, ten N units
       in series from vgf). On the extracted core MF's net discharge is 1.03 nA at tt, 0.96
       nA at slow and 1.11 nA at fast, 0.96 to 1.11 nA at the crossings and 0.80 to 1.49 nA
       over 30 mismatch samples. The recovery stretch row reads under 0.01% at tt, slow and
       fast.
     - own row reset_current_corners (0.72 to 1.34 nA), reset bench over mismatch and
       crossings, recovery bench
   * - RV6
     - The control's threshold rides on vdd, so at ff, 70 C and 1.7 V it stays idle.
     - minor
     - Listed in the crossings record with its gain (+9.1% against tt, -9.1% with nominal
       passives, control idle, on the extracted core). The threshold is not changed.
     - spread bench at ff, 70 C, 1.7 V (crossings record)
   * - RV7
     - The estimated wire loads hold no coupling between in and csa_out.
     - minor
     - 0.2 fF from in to csa_out in the estimated core wiring of csa_pixel and in the
       block fixture, until the extracted core replaces it.
     - hit bench on the schematic, then on the extracted core
   * - RR1
     - Gain spread misses 15% wherever the passives cross the transistors: -25.1% at ff, 70
       C, 1.7 V with high passives, +29.2% at ss, 0 C with low passives.
     - high
     - None within the specification. The MIM corner moves Cf by -21% and +25% and the
       control senses only MOS devices. The cases are listed in the crossings record and
       in signoff/pending with their figures.
     - spread bench at the passive crossings (crossings record)
   * - RR2
     - At ff, 70 C, 1.7 V with high passives the 5618 e peak is 101.5 mV, under the 102 mV
       of function_corners.
     - high
     - With the buffer of RS1 the extracted core gives 93.3 mV there, and 96.7 mV at ff with
       high passives at 1.9 V. Both are listed in signoff/pending. The case stays in the
       crossings configuration.
     - hit bench at that case (crossings record)
   * - RR3
     - The control switches on supply rather than gain. At ff and 70 C it acts at 1.9 V and
       not at 1.8 or 1.7 V.
     - medium
     - As RV6. The row on the spread with nominal passives still holds (-10.2% there).
     - spread bench at ff, 70 C, 1.7 V
   * - RR4
     - Inside the hysteresis band at ff, 70 C, 1.8 V with low passives, the operating point
       finds the control idle while power-up leaves it active, so the noise bench refuses
       the case and the hit bench judges the idle state.
     - medium
     - The noise bench now sets the latch's nodes to the state that its power-up transient
       reached before it solves the operating point, and reads 71.1 e there with the
       control active on the extracted core. The hit and the other benches judge the state their operating point
       finds, and inside the band both states are ones the pixel can hold.
     - noise bench state check, noise bench at fast with vdd at 1.8 V
   * - RR5
     - MPB feeds 119 nA, not 60 nA, and it returns through MS, so M0 carries 11.7 uA and M1
       9.5 uA. The pixel drew 38.8 uA at tt against 40 uA.
     - medium
     - The notes now state the currents. The replica is a half copy, and the pixel draws
       37.9 uA at tt with thirteen P units in the buffer (CI 18377d7).
     - power bench
   * - RR6
     - At ss, 1.7 V and 0 C the tap's first series device has 61 mV across it.
     - low
     - None needed. MF still carries 0.95 nA there.
     - reset bench at slow and crossings
   * - RR7
     - The fold node's margin over M0's saturation voltage is 74 mV at ff, 0 C, 1.7 V.
     - low
     - None needed. INL there is 0.66%.
     - linearity bench at the crossings
   * - RR8
     - With the control active at fast, MD, MK1 to MK4 and the ctl feed give 21% of the
       output noise power.
     - low
     - None needed. ENC is 71.6 e at fast.
     - noise bench at fast
   * - RR9
     - Several size notes disagreed with the simulation (MR, the filter corner, MPB, M0's
       gm/Id, MP1's bias, the tap current).
     - low
     - Notes updated to the simulated values.
     - reading of the schematics
   * - RR10
     - The block fixture lacked the in to csa_out coupling of csa_pixel.
     - low
     - Added to pixel_blocks.
     - loop and replica benches
   * - RR11
     - The injector's devices had no junction areas, so its drain added nothing to in.
     - low
     - The output device, whose drain is on in, now has junction areas.
     - hit bench
   * - RS1
     - With the 160 um follower the loop reads 59.5 degrees at ss, 70 C, 1.7 V and 59.6
       degrees at ff with high passives, against 60.
     - high
     - A 140 um follower holds 61.6 degrees at every crossing but gives 119.98 mV at tt, so
       the 160 um follower stays. The smaller control step lifts ff with high passives to
       63.5 degrees. The loop at ss, 70 C, 1.7 V (59.4 degrees) is listed in
       signoff/pending.
     - loop bench at the crossings (crossings record)
   * - RS2
     - The buffer's current source has 124 mV against a 117 mV Vdsat at slow, and the
       follower's block gain is 0.80 at rest.
     - medium
     - A source at a quarter and at a third of the reference density was tried and cost
       the loop's margin (design notes). The pixel's INL is 1.41% at slow on the extracted
       core (CI 18377d7).
     - linearity bench at every corner and crossing
   * - RS3
     - The hit amplitude at tt had 10% margin on the schematic, and the redrawn core adds
       load.
     - medium
     - Measured on the redrawn core: 120.3 mV at tt, 0.3% above the row (CI 18377d7). The
       thirteenth P unit that holds the loop at ss, 70 C, 1.7 V took 2.6 mV of it.
     - hit bench on the extracted core
   * - RS4
     - The supply current has 7.7% margin (36.9 uA, twelve P units).
     - medium
     - None. The buffer's units hold the loop's margin. With thirteen the pixel draws 37.9
       uA (5.4% margin, CI 18377d7).
     - power bench
   * - RS5
     - The MF tap's series stack has only 125 mV at slow, and its current drops 6.6%.
     - low
     - None needed. MF carries 0.96 nA at slow and 0.80 to 1.49 nA over mismatch on the
       extracted core.
     - reset bench at every corner, crossing and mismatch sample
   * - RS6
     - Notes on the buffer current and the replica's spread, the fixture's wire totals and
       the pending INL figure were stale.
     - low
     - Updated. The fixture carries the redrawn core's extraction totals.
     - reading of the files

Review of the drawn core
------------------------

The landed pixel with csa_core drawn, its model and its datasheet were read as a design
review, with runs outside CI on the extracted core (an ideal current source, hits from
1000 to 20000 e, mismatch, supply steps and detector leakage). Its findings are RC1 to
RC10. The repairs changed the architecture (input device length, the buffer, an output
capacitor, MF's length and current, the core's ports), so the repaired design was read once
more by a reviewer with no part in it (RF rows below). Figures are from the sign-off run of
.ci/run on a clean clone at b96c9a5 with csa_core extracted, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - RC1
     - The hit amplitude held only through the injector's pulse shape and a ringing
       overshoot. An ideal 30 ns, 5618 e pulse gave 118.6 mV at tt, and 27 of 30
       mismatch samples were under 120 mV.
     - blocking
     - Margin from a damped loop and a buffer that passes the signal (RC2, RC3), and Cf
       drawn at 1.45 um, since the drawn coupling from in to the feedback side adds 0.27
       fF to it. The ideal pulse gives 129.8 to 134.0 mV at tt from 0 to 70 C, and 121.0 to
       141.9 mV over 30 samples. The aim of 130 mV at tt is met.
     - hit_clean bench, rows clean_hit_amplitude (tt at 0, 27 and 70 C) and
       clean_hit_mismatch (30 samples); the locked hit_amplitude stays on the mirror's hit
   * - RC2
     - The loop rang (a 2 ns hit overshot by about 15%), and its stability was measured
       on an opened copy that dropped M1's gate-to-fold path.
     - serious
     - The 1 pF load lags the follower's source, so the follower's gate takes phase from
       the loop at its crossover (with the buffer's load cut off the loop has 77 degrees,
       with it 51). CC, a 300 fF MIM on the core's output, puts the crossover near 2 MHz,
       and the follower runs on 5 uA. csa_core now has the feedback side of its output on
       its own port, and the loop bench opens the closed, extracted pixel between out and
       feedback, above the core, with a voltage and a current injection (Middlebrook's
       method). Phase margin 61.6 to 69.4 degrees over tt, slow and fast, overshoot -3.7
       to -2.4%.
     - loop bench (locked loop_stability) at every corner and crossing, hit_clean bench
       (row overshoot), tests of the double-injection formula on a loaded loop of known
       gain
   * - RC3
     - The buffer passed 0.852 of csa_out, its current source sat at the edge of
       saturation, and its gate shared vbp with the gain stage.
     - serious
     - M1 is 0.2 um long, so in rests lower. The follower is a 320 um, 0.18 um device whose
       drain is held a fixed step above in by MC (a 0.15 um device with its gate on in), so
       it sees no change of its drain voltage. The source M2 is five weak-inversion units
       on a local gate line from a copy of the reference unit, with its own MOS capacitor.
       The buffer gain is 0.978 to 0.984 over the corners, and the source's margin over its
       95% knee is 66 mV at slow (block bench, schematic).
     - hit_clean bench (row buffer_gain), buffer block bench (source_margin_v)
   * - RC4
     - The injector's mirror set the mismatch figures (3683 to 15021 e over 30 samples).
     - serious
     - Not met. A 1:100 mirror reset to the supply between hits cannot hold 3% with the
       pulse's own charge (analysis and three attempts in the injector attempts record).
       The clean-source hit carries the amplifier's mismatch figures instead.
     - row injected_charge_mismatch (hit bench, 30 samples), pending
   * - RC5
     - The gain at 1000 e was 17% below the gain at 5618 e, hidden by the INL in percent
       of full scale.
     - serious
     - MF's current is near 0.59 nA (0.5 um long, a 12.5 nA tap at 1:20), so its
       small-signal time constant is longer. The linearity bench reads the gain between
       the two hits around 1000 e and refuses hits more than a factor of two away. The
       gain at 1000 e is -2.7 to -10.2% from the gain at 5618 e over the corners.
     - linearity bench (row small_hit_gain), tests of the interpolation
   * - RC6
     - csa_core's own configuration could not fail on function (10 fF load, ideal vcasn,
       a window of 18 to 33 uV/e).
     - serious
     - The core bench now runs the clean-source hit on the whole pixel, with the buffer,
       bias and control as schematics around the drawn core, and holds its peak within 5%
       and its peaking time within 10% at each corner. On the schematic a halved M1 gives
       145.8 mV and 279 ns at tt (window 126.3 to 139.5 mV), and a shorted cascode leaves
       no pulse to measure, so both fail.
     - csa_core.toml rows core_peak_* and core_peaking_*, its LVS fault
   * - RC7
     - MF's tap had about 30 mV over saturation at slow, and the reset's mismatch ran at tt
       only.
     - moderate
     - MF and its diode units are 0.5 um long, so vgf rests 0.16 V above vss at slow
       (0.13 V before, schematic). The reset's mismatch row runs at tt and slow, and the
       window of reset_current_corners is re-centred on the new typical current with the
       same 30% width.
     - reset bench over 30 samples at tt and slow, row reset_current_corners
   * - RC8
     - The core script was 672 lines with its own strip interpreter, and MF had no
       dummies.
     - serious
     - layout/csa_core.tcl (under 300 lines) places one-finger units from the kit's Magic
       generators and wires them. Common centroid: M0 with MR0 (three rows, A A B A A / B A
       B A B / A A B A A), M1 with MR1 (D A B A A B A D), M3 with MR3 (D A B A D), MF at
       the centroid of its twenty diode units in two rows of ten. Dummies have their
       array's length. MF keeps its own well, since its body is on in and the diode units'
       bodies are on rin.
     - csa_core.toml DRC, LVS and extraction, its LVS fault, the layout picture
   * - RC9
     - The model's gain fell too little with detector capacitance (7% high at 200 fF),
       with Cf fitted at 6.04 fF against 5.69 fF drawn.
     - moderate
     - Cin, p1 and p2 are fitted so that the model's pulse matches the transistors'
       small-signal pulse on both detectors, and the bench runs its own hit with 100 fF
       more on in. The model is within 1.28% at 100 fF and 1.01% at 200 fF.
     - model bench (rows model_agreement and model_agreement_200f, figure cf_fitted_ff)
   * - RC10
     - A supply step reaches in through M1's source and the detector, and leakage beyond
       MF's saturation current stops the pixel.
     - serious
     - Published in the datasheet, each with its run (supply step and leakage benches of
       the disturbance configuration). A quiet supply for the input branch and leakage
       compensation are later changes. Halving MF's current halves the leakage the pixel
       can take.
     - datasheet, disturbance configuration
   * - RF1
     - The gain at 1000 e is 10.16% below the gain at 5618 e at fast, against 10%. CC
       slowed the peaking to 240 to 300 ns, and MF's small-signal time constant now falls
       inside it.
     - serious
     - Not met at fast. Three attempts are recorded (small hit gain attempts), and the row
       is in signoff/pending. A reset with a longer small-signal time constant at the same
       saturation current is the way to meet it.
     - linearity bench at fast (row small_hit_gain)
   * - RF2
     - The overshoot row printed a negative figure against a lone maximum, which signoff
       refuses. A damped response reads about -3%, because the line fitted 150 to 400 ns
       after the peak extrapolates above a rounded peak.
     - serious
     - The bench lists overshoot_pct as printed. The zero of the scale stays shifted, but
       real ringing reads high: with CC at about 104 fF the figure is 6.8%, and at about
       46 fF 16.8% (scratch runs of the reviewer).
     - hit_clean bench (row overshoot)
   * - RF3
     - Under mismatch at fast 12 of 30 samples have under 60 degrees of phase margin, the
       worst 47.2 degrees. The loop gain recovers phase through MF's zero (gf over Cf),
       just below the 1.7 to 2 MHz crossover, so MF's current spread moves the margin.
       The locked loop_stability row runs at nominal only.
     - serious
     - Open. The worst sample's 2 ns hit shows no ringing, only a faster return. The fix
       is a crossover clear of MF's zero or a smaller spread of MF's current, and it goes
       with RF1's reset change. Listed in signoff/pending.
     - loop bench with 30 samples at fast (reviewer's run), not in CI
   * - RF4
     - The buffer block bench, which prints the source's margin, ran in no configuration.
     - minor
     - The bench is in the sign-off configuration with a row on source_margin_v (at least
       50 mV at every corner).
     - buffer_block bench (row buffer_source_margin)
   * - RF5
     - The plan's budgets (60 ns peaking, 2 uA buffer) no longer describe the design.
     - minor
     - The datasheet and README give the new budgets (peaking near 270 ns at tt, a 5 uA
       buffer, 31.4 uA in all). This reading is the review of the change.
     - reading of the documents

Review of the repaired pixel
----------------------------

The landed pixel with the damped loop was read as a design review, with runs outside CI on
the extracted core (ideal pulses of several widths and charges, hits in pairs, mismatch,
supply steps, leakage and the control forced on and off). Its findings are RE1 to RE9. The
repair changes the buffer's architecture, so the repaired design was read once more by a
reviewer with no part in it (RG rows below). Figures are from ``signoff sim`` of each bench
at commit bb65663 with csa_core drawn and extracted and the other blocks as schematics,
unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - RE1
     - The hit peaked 242 to 290 ns after an ideal 30 ns pulse, because a 300 fF CC
       slowed the loop to keep it damped with the follower's lagging gate on it.
     - serious
     - The buffer is now two followers. A pMOS follower (80/0.18 um on 1.2 uA, drain
       bootstrapped by MC) lifts csa_out into a small internal node, and an nMOS follower
       in its own p-well (24/0.3 um, body on out, 8 uA sink) brings it back down and
       drives the 1 pF. csa_out sees about 1 fF at 1 MHz and no lagging load, so CC is
       40 fF. The loop has 71.3, 69.6 and 71.6 degrees at 8.9, 10.8 and 8.0 MHz (tt, slow,
       fast). The ideal pulse peaks 81.5, 71.5 and 87.5 ns after its start, with 0.40,
       1.69 and 0.53% overshoot and a buffer gain of 0.967, 0.968 and 0.962. The 60 ns
       aim is not reached. A single follower could not get there (design notes).
     - hit_clean bench (rows peaking_time, overshoot, buffer_gain, clean_hit_amplitude,
       clean_hit_mismatch), loop bench (loop_stability)
   * - RE2
     - A 1000 e hit from an ideal source had 9.6 to 13.2% less gain than a 5618 e one,
       while the row read the gain through the injector. The spread compared unequal
       charges.
     - serious
     - The hit_clean bench adds an ideal 30 ns, 1000 e pulse, and small_hit_gain compares
       its gain with the 5618 e pulse's: -4.37, -3.29 and -4.99% at tt, slow and fast,
       -3.5 to -6.8% over 30 samples at tt. The spread's hits are ideal 30 ns, 5618 e
       pulses, and the bench fails a hit whose charge is more than 0.1% off the
       reference's.
     - hit_clean bench (row small_hit_gain), spread bench (charge_spread_pct), tests of
       both measurements
   * - RE3
     - Under mismatch at fast 12 of 30 samples had under 60 degrees, because the margin
       rested on MF's zero just below a 2 MHz crossover.
     - serious
     - The crossover is now near 8 MHz at fast, far above MF's zero. Over 30 samples at
       fast the margin is 67.4 to 73.2 degrees.
     - loop bench with 30 samples at fast (row loop_mismatch_fast)
   * - RE4
     - The gain spread misses at slow and fast, and the record's analysis of Cf's move
       was wrong.
     - serious
     - Not met. The record holds one file per attempt. Attempt 5 (the fast loop) gives
       the kit's model of Cf, density times (w + edge)(l + edge): Cf moves +25.1% at slow
       and -21.3% at fast, about half of it the edge term. The efficiency (peak over Q/Cf
       with the corner's Cf) is 0.882, 0.905 and 0.861, and the control lifts the gain by
       1.1 to 1.6%. A raise-only control can lift slow by at most 8% against fast, and the
       corners need 17.5%, so the three rows stay printed as unmet.
     - spread bench, gain spread attempts record
   * - RE5
     - A supply step reaches in through M1's source and the detector.
     - serious
     - Rerun for the datasheet on this design (schematic, commit fa9aa5e): 1 mV gives
       about 650 e at tt and 680 e at slow, and a falling 10 mV step 7020 and 7070 e. A
       quiet supply for the input branch is a later change.
     - supply step bench of the disturbance configuration
   * - RE6
     - MF's current trades the small-hit gain against the return and the leakage that the
       pixel absorbs.
     - moderate
     - MF stays at 0.59 nA at tt (0.54 to 0.65 nA over the corners). With the fast rise
       the small-hit gain is within 5% at every corner, and the 5618 e hit returns in 1.9
       to 2.1 us. The datasheet gives the total leakage at which that return misses 5 us
       (0.457 nA at tt, 0.397 nA at slow, schematic) and at which the pixel stops. A
       larger MF current raises both and costs the small-hit gain. Leakage compensation
       is a later change.
     - leakage bench of the disturbance configuration, reset bench (rows reset_current*)
   * - RE7
     - csa_core was 76.3 x 52.9 um, and MF sat alone in a well of its own.
     - moderate
     - The core is redrawn at 71.5 x 32.9 um (2354 um2), under the 2423 um2 of the
       reference design's CSA and control together. The 1625 um2 aim is not reached,
       because the M0 and MR0 array with its dummies takes about 950 um2. MF sits at the
       centre of its diode row between MD-kind dummies at the row's pitch. Its well is
       its own, because its body is on in and the diode units' body on rin, so the step
       to the diode units is 2.75 um instead of 1.5 um.
     - csa_core.toml (row core_area, DRC, LVS, extraction, its LVS fault)
   * - RE8
     - The recovery stretch missed, and MF's spread moved the return.
     - moderate
     - Published: 8.96, 14.37 and 14.89% at tt, slow and fast (stretch, missed), with MF
       0.36 to 1.14 nA over 30 samples at tt and slow (8675c71). These are for the bench's
       fixed drive, below 20000 e at slow and above it at fast (datasheet).
     - recovery bench (stretch row), reset bench over 30 samples
   * - RE9
     - The datasheet's ENC sweep and linearity record came from an earlier design.
     - minor
     - Both records and the plots are rerun on this design (3ace1ce). ENC at 100 fF is
       72.8, 72.0 and 75.0 e by the model. The linearity record fails at fast, because the
       model's buffer curve does not reach the core's swing there, and keeps the failure.
     - make enc-sweep, make linearity-record, make plots
   * - RG1
     - The buffer's schematic holds no well capacitance, and the first follower's node
       is sensitive to it. With estimated loads (20 fF on raised, 13 fF on drain, 25 fF
       on out) the extracted core's overshoot at slow rose from 1.69% to 3.57% and the
       loop lost about 3 degrees (reviewer's runs at 0525981).
     - serious
     - Open. The second follower is 12 um wide instead of 24 um, so raised carries less.
       With the estimated loads the overshoot at slow is then 2.68% (probe runs on the
       extracted core, schematic buffer). The drawn buffer's extraction puts 69 fF on
       raised, and with it the overshoot is 4.5 to 5.3% and the fast hit peaks at 101.5
       ns (design notes), so the pixel still simulates the buffer's schematic. It also
       lowers the loop's margin to 65.5 to 66.6 degrees, and loop_mismatch_fast fails in
       a reviewer's draw (datasheet open items). The drawn buffer passes its own
       configuration.
     - signoff/pending, csa_buffer.toml
   * - RG2
     - The nMOS follower falls at most 8.4 mV/ns, set by its 8 uA sink on 1 pF, while
       csa_out falls at up to 21 mV/ns for 20000 e. A 20000 e hit peaks 98 ns (tt) and
       117 ns (fast) after its start. Linearity and hits in pairs are not affected.
     - serious
     - Open. Doubling the sink costs about 8 uA, which the 40 uA power limit does not
       allow at tt. The peaking time of large hits is given in the datasheet. A falling
       edge that is not current-limited is a later change.
     - datasheet figure, not a row
   * - RG3
     - INL is 10.15% at ss with low passives, and csa_out cannot rest higher because the
       first follower's source keeps only 56 mV beyond its knee at slow.
     - serious
     - Not met at three crossings. Three attempts are recorded (crossing linearity
       attempts). Decoupling csa_out's rest level from the follower's headroom is a
       later change.
     - crossings record, signoff/pending
   * - RG4
     - At fa9aa5e and d1065e9 the layout still drew CC at 12.1 um while the schematic
       had 4.6 um, so LVS of csa_core failed there.
     - blocking
     - Mended at bb65663, where the layout and the schematic draw CC alike. Each later
       change of the core lands with its layout.
     - csa_core.toml LVS
   * - RG5
     - The overshoot row holds at nominal only, and on the schematic at slow 16 of 30
       samples were above 3% (fa9aa5e).
     - moderate
     - On the extracted core at slow the overshoot is 1.04 to 2.75% over 30 samples
       (reviewer's run at 0525981). The row stays at nominal, and the figure over
       samples is given in the datasheet.
     - hit_clean bench (row overshoot)
   * - RG6
     - The README described the damped design.
     - minor
     - The README and datasheet give this design's figures with their runs.
     - reading of the documents

Rows of the drawn blocks
------------------------

Each drawn block has a configuration of its own with rows on that block alone. Each row was
checked against a broken copy of its block, made by editing the extracted or schematic
netlist of a saved bench run by hand (runs outside CI). The planted fault of the bias block
is the one that CI runs.

.. list-table::
   :header-rows: 1

   * - block
     - row
     - broken block
     - figure of the broken block
   * - csa_buffer
     - buffer_source_margin (at least 0.05 V)
     - first follower at half width, or a sink unit with its drain on lbp
     - about 0.03 V
   * - csa_buffer
     - buffer_bw_tt, _slow, _fast (within 10% of the drawn value)
     - one M2 unit drawn as a diode
     - 16 to 17% lower
   * - csa_buffer
     - buffer_supply_current (10.1 to 11.3 uA)
     - one sink unit off
     - about 1 uA lower
   * - csa_bias
     - bias_unit_currents (0.95 to 1.15 uA)
     - MNp's gate on vcasn, or on vss
     - 24 to 42 uA on the P unit, or 130 to 210 uA on the N unit
   * - csa_bias
     - LVS (planted fault)
     - MNp contacted on the vcasn bar
     - port vbn lacks one gate, vcasn has one more
   * - csa_control
     - turn_on_fast (36 to 46 C)
     - MN1 1.5 um wide instead of 1 um (first inverter's threshold moved)
     - 31 C

A second follower at half width and MC at half width are not caught by the buffer's rows
(bandwidth 3.7% lower), and LVS is what catches any wiring slip there.
