Sign-off of every configuration in signoff/ inside .ci/run on a clean clone with an empty HOME at commit 6744724 (exit 0, 26 min 25 s for the whole of .ci/run, 171 tests passed). Copied from the run's printed log; no ../shared/lock stood beside the clone, so signoff's lock check was N/A there.

```
signoff 1.6c: csa_bias (analog, sky130); logs in build/signoff/csa_bias
N/A   lock         there is no ../shared/lock, so nothing was compared
N/A   lef          no block is handed over with a LEF
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  pex          1 of 1 items passed, 1 s
        note: wire resistance is extracted only where parasitics = "rc"
PASS  lvs          1 of 1 items passed, 1 s
PASS  spec         2 of 2 items passed, 2 s
        note: bias_unit_currents: the pixel's mirrors copy vbn and vbp in these units, so each must carry about the 1 uA reference. With its drain at 0.9 V the unit N carries about 10% more, because the cascode holds the reference's own drain near 0.22 V, and the unit P 5 to 9% more, because MNp's drain sits at vbp. A mirror unit on a wrong net moves one of them by a factor of 20 or more
        note: decks with kit devices that are in no layout: bias (2)
        note: mismatch was not simulated
PASS  drc          1 of 1 items passed, 6 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 3 s
figures: csa_bias.area_um2=577.41
SIGNOFF PASS csa_bias: 5 passed; not applicable: lock, lef, rebuilt, goals
signoff 1.6c: csa_buffer (analog, sky130); logs in build/signoff/csa_buffer
N/A   lock         there is no ../shared/lock, so nothing was compared
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   lef          no block is handed over with a LEF
PASS  pex          1 of 1 items passed, 2 s
        note: wire resistance is extracted only where parasitics = "rc"
PASS  lvs          1 of 1 items passed, 2 s
PASS  drc          1 of 1 items passed, 8 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
PASS  spec         7 of 7 items passed, 19 s
        note: buffer_bw_tt is measured only at tt: the drawn buffer's own bandwidth at this corner (15.74 MHz), within 10%, so an M2 unit drawn as a diode, which takes it about 17% lower, misses it
        note: buffer_bw_slow is measured only at slow: the drawn buffer's own bandwidth at this corner (16.38 MHz), within 10%, so an M2 unit drawn as a diode, which takes it about 17% lower, misses it
        note: buffer_bw_fast is measured only at fast: the drawn buffer's own bandwidth at this corner (14.79 MHz), within 10%, so an M2 unit drawn as a diode, which takes it about 17% lower, misses it
        note: buffer_source_margin: M2 must stay out of its knee at rest, and a follower of half its width or a sink unit on lbp takes the margin to about 0.03 V
        note: buffer_supply_current: MNB, M2 and the eight M4 units draw 10.5 to 10.9 uA over the corners, so a sink unit that is off or on a wrong net moves the current by about 1 uA and misses the window
        note: decks with kit devices that are in no layout: buffer (4)
        note: mismatch was not simulated
N/A   goals        no [[goal]] has a bound
N/A   faults       no [[fault]] is listed for this run
figures: csa_buffer.area_um2=1137.9
SIGNOFF PASS csa_buffer: 4 passed; not applicable: lock, lef, rebuilt, goals, faults
signoff 1.6c: csa_control (analog, sky130); logs in build/signoff/csa_control
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   lef          no block is handed over with a LEF
N/A   lock         there is no ../shared/lock, so nothing was compared
PASS  pex          1 of 1 items passed, 2 s
        note: wire resistance is extracted only where parasitics = "rc"
PASS  lvs          1 of 1 items passed, 2 s
PASS  drc          1 of 1 items passed, 7 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
PASS  spec         4 of 4 items passed, 44 s
        note: turn_on_fast is measured only at fast: the control switches inside the range only at the fast corner, and a shifted inverter threshold moves this figure by degrees
        note: idle_tt_slow is measured only at tt, slow: the control must stay idle over 0 to 70 C where the gain stage is not at its weakest
        note: mismatch was not simulated
N/A   goals        no [[goal]] has a bound
N/A   faults       no [[fault]] is listed for this run
figures: csa_control.area_um2=2201
SIGNOFF PASS csa_control: 4 passed; not applicable: lock, lef, rebuilt, goals, faults
signoff 1.6c: csa_core (analog, sky130); logs in build/signoff/csa_core
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   lock         there is no ../shared/lock, so nothing was compared
N/A   lef          no block is handed over with a LEF
PASS  pex          1 of 1 items passed, 2 s
        note: wire resistance is extracted only where parasitics = "rc"
PASS  lvs          1 of 1 items passed, 2 s
PASS  drc          1 of 1 items passed, 6 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
PASS  spec         8 of 8 items passed, 17 s
        note: core_peak_tt is measured only at tt: the drawn core's own peak at this corner, within 5%, so a broken or resized core misses it
        note: core_peaking_tt is measured only at tt: the drawn core's own peaking time at this corner, within 10%, so a weaker or stronger input device misses it
        note: core_peak_slow is measured only at slow: the drawn core's own peak at this corner, within 5%, so a broken or resized core misses it
        note: core_peaking_slow is measured only at slow: the drawn core's own peaking time at this corner, within 10%, so a weaker or stronger input device misses it
        note: core_peak_fast is measured only at fast: the drawn core's own peak at this corner, within 5%, so a broken or resized core misses it
        note: core_peaking_fast is measured only at fast: the drawn core's own peaking time at this corner, within 10%, so a weaker or stronger input device misses it
        note: decks with kit devices that are in no layout: core (3)
        note: mismatch was not simulated
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 6 s
figures: csa_core.area_um2=2354.1
SIGNOFF PASS csa_core: 5 passed; not applicable: lock, lef, rebuilt, goals
signoff 1.6c: tahpixelcharge (models, sky130); logs in build/signoff/tahpixelcharge
N/A   lock         there is no ../shared/lock, so nothing was compared
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: an analog pixel front end has no Liberty view; its [[spec]] rows judge the circuit and its Python model
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: an analog pixel front end has no Liberty view; its [[spec]] rows judge the circuit and its Python model
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: an analog pixel front end has no Liberty view; its [[spec]] rows judge the circuit and its Python model
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: an analog pixel front end has no Liberty view; its [[spec]] rows judge the circuit and its Python model
N/A   rebuilt      no [[rebuilt]] view is listed
OPEN  spec         30 of 34 items passed, 1389 s
        fail gain_spread: 21.2901 % (at least -15, at most 15) at fast; 3 values from -16.612 to 21.29, 2 outside [open: -16.6% at slow and +21.3% at fast with the core, bias and control extracted (spread bench, commit 8675c71); the kit's cap_mim_m3_1 moves Cf by +25.1% and -21.3% at the passives' corners, and a raise-only control can lift slow by at most 8% against fast where 17.5% is needed (five attempts in runs/attempts/gain_spread/)]
        fail switch_idle_side: 20.1232 % (at least -15, at most 15) at fast; 3 values from -16.612 to 20.123, 2 outside [open: -16.6% at slow and +20.1% at fast (spread bench), for the same reason as gain_spread]
        fail switch_active_side: 21.3778 % (at least -15, at most 15) at fast; 3 values from -17.531 to 21.378, 2 outside [open: -17.5% at slow and +21.4% at fast (spread bench), for the same reason as gain_spread]
        fail injected_charge_mismatch: 11905.3 e (at least 5449, at most 5787) at tt sample 4; 30 values from 3225.2 to 11905, 26 outside [open: the 1:100 mirror's charge spreads 3225 to 11905 e over 30 samples at tt; a mirror reset to the supply between hits cannot hold 3% with the pulse's own charge (three attempts in runs/attempts/injector_mismatch.rst)]
        note: hit_amplitude: the specification states the hit amplitude at the typical corner
        note: csa_buffer: simulated from the SPICE netlist, with no layout extracted
        note: function_typical: the first gate of the whole circuit on transistors, at the typical corner
        note: stretch row noise_stretch, met on the schematic: 74.3028 e (at most 130) at fast; 3 values from 71.022 to 74.303
        note: power: the specification states the supply current at typical with the corner control idle
        note: stretch row recovery_stretch, missed on the schematic: 15.0417 % (at most 5) at fast; 3 values from 9.0824 to 15.042, 3 outside
        note: reset_current_mismatch: mismatch of the replica against the input device sets MF's gate, and the tap has its least headroom at slow
        note: control_idle_typical: the control must stay idle at the typical process over the whole supply and temperature range
        note: control_switches_weak_corner: the control acts at the weak corner of the gain stage, which is fast and hot
        note: clean_hit_amplitude: the hit amplitude is stated at the typical process, and an ideal source shows it does not rest on the injector's pulse shape
        note: clean_hit_mismatch: the hit amplitude is stated at the typical process
        note: injected_charge_mismatch: the injector's mismatch must not set the mismatch figures
        note: loop_mismatch_fast: the loop has its least margin at the fast corner, and its margin must not rest on MF's zero in any pixel
        note: the project's own commands, whose figures are taken as printed: spread, model
N/A   goals        no [[goal]] has a bound
PASS  faults       2 of 2 items passed, 47 s
SIGNOFF OPEN tahpixelcharge (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
```
