Sign-off of signoff/tahpixelcharge.toml inside .ci/run on a clean clone with an empty HOME at commit b96c9a5 (exit 0, 946 s for the whole of .ci/run). Copied from the run's printed log; the rows' per-item texts come from its report.json.

signoff 1.6c: tahpixelcharge (models, sky130); logs in build/signoff/tahpixelcharge
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: an analog pixel front end has no Liberty view; its [[spec]] rows judge the circuit and its Python model
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: an analog pixel front end has no Liberty view; its [[spec]] rows judge the circuit and its Python model
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: an analog pixel front end has no Liberty view; its [[spec]] rows judge the circuit and its Python model
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: an analog pixel front end has no Liberty view; its [[spec]] rows judge the circuit and its Python model
PASS  lock         2 of 2 items passed, 0 s
OPEN  spec         27 of 32 items passed, 879 s
        fail gain_spread: 22.2474 % (at least -15, at most 15) at fast; 3 values from -15.56 to 22.247, 2 outside [open: -15.6% at slow and +22.2% at fast on the extracted core (spread bench); cap_mim_m3_1 alone moves Cf by -19% and +25% and the amplifier's own part is now within 2% (four attempts in runs/attempts/gain_spread.rst)]
        fail switch_idle_side: 18.9089 % (at least -15, at most 15) at fast; 3 values from -15.56 to 18.909, 2 outside [open: -15.6% at slow and +18.9% at fast on the extracted core (spread bench), for the same reason as gain_spread]
        fail switch_active_side: 22.2208 % (at least -15, at most 15) at fast; 3 values from -17.904 to 22.221, 2 outside [open: -17.9% at slow and +22.2% at fast on the extracted core (spread bench), for the same reason as gain_spread]
        fail injected_charge_mismatch: 12522.7 e (at least 5449, at most 5787) at tt sample 23; 30 values from 3499.7 to 12523, 26 outside [open: the 1:100 mirror's charge spreads 2938 to 8982 e over 30 samples at tt; a mirror reset to the supply between hits cannot hold 3% with the pulse's charge (three attempts in runs/attempts/injector_mismatch.rst)]
        fail small_hit_gain: -10.1584 % (at least -10, at most 10) at fast; 3 values from -10.158 to -2.7081, 1 outside [open: the gain at 1000 e is -10.2% from the gain at 5618 e at fast on the extracted core (linearity bench), because MF's small-signal time constant is short against a 300 ns peaking time there (three attempts in runs/attempts/small_hit_gain.rst)]
        note: hit_amplitude: the specification states the hit amplitude at the typical corner
        note: csa_buffer, csa_bias, csa_control: simulated from the SPICE netlist, with no layout extracted
        note: function_typical: the first gate of the whole circuit on transistors, at the typical corner
        note: stretch row noise_stretch, met on the schematic: 55.9628 e (at most 130) at fast; 3 values from 51.023 to 55.963
        note: power: the specification states the supply current at typical with the corner control idle
        note: stretch row recovery_stretch, missed on the schematic: 16.6377 % (at most 5) at fast; 3 values from 10.341 to 16.638, 3 outside
        note: reset_current_mismatch: mismatch of the replica against the input device sets MF's gate, and the tap has its least headroom at slow
        note: control_idle_typical: the control must stay idle at the typical process over the whole supply and temperature range
        note: control_switches_weak_corner: the control acts at the weak corner of the gain stage, which is fast and hot
        note: csa_bias, csa_control, csa_buffer: simulated from the SPICE netlist, with no layout extracted
        note: clean_hit_amplitude: the hit amplitude is stated at the typical process, and an ideal source shows it does not rest on the injector's pulse shape
        note: clean_hit_mismatch: the hit amplitude is stated at the typical process
        note: injected_charge_mismatch: the injector's mismatch must not set the mismatch figures
        note: csa_buffer: simulated from the SPICE netlist, with no layout extracted
        note: the project's own commands, whose figures are taken as printed: spread, model
N/A   goals        no [[goal]] has a bound
PASS  faults       2 of 2 items passed, 23 s
SIGNOFF OPEN tahpixelcharge (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

- hit_amplitude: 132.854 mV (at least 120) at tt (pass)
- function_typical: 1.93448 us (at most 5) at tt (pass)
- function_corners: 112.183 mV (at least 102) at slow; 3 values from 112.18 to 162.41 (pass)
- gain_spread: 22.2474 % (at least -15, at most 15) at fast; 3 values from -15.56 to 22.247, 2 outside (fail)
- switch_idle_side: 18.9089 % (at least -15, at most 15) at fast; 3 values from -15.56 to 18.909, 2 outside (fail)
- switch_active_side: 22.2208 % (at least -15, at most 15) at fast; 3 values from -17.904 to 22.221, 2 outside (fail)
- linearity: 0.876883 % (at most 2) at fast; 3 values from 0.47822 to 0.87688 (pass)
- noise: 55.9628 e (at most 200) at fast; 3 values from 51.023 to 55.963 (pass)
- matching: 5.616695 mV (at most 15) at tt, sigma of 30 samples (pass)
- power: 31.3596 uA (at most 40) at tt (pass)
- model_agreement: 1.27733 % (at most 5) at slow; 3 values from 0.10349 to 1.2773 (pass)
- loop_stability: 61.5521 deg (at least 60) at fast; 3 values from 61.552 to 69.355 (pass)
- startup: 59.7008 us (at most 200) at fast; 3 values from 46.403 to 59.701 (pass)
- charge_loss: 2.49124 % (at most 10) at fast; 3 values from 1.3646 to 2.4912 (pass)
- reset_current: 0.538429 nA (at least 0.2, at most 2) at slow; 3 values from 0.53843 to 0.64508 (pass)
- reset_current_mismatch: 0.226398 nA (at least 0.2, at most 2) at slow sample 21; 60 values from 0.2264 to 1.2824 (pass)
- reset_current_corners: 0.645082 nA (at least 0.41, at most 0.77) at fast; 3 values from 0.53843 to 0.64508 (pass)
- control_pseudo_hit: 33.9645 e (at most 100) at fast temp=70; 6 values from 4.7573 to 33.965 (pass)
- control_idle_typical: 1 (at least 1) at tt vdd=1.7; 3 values from 1 to 1 (pass)
- control_switches_weak_corner: 1 (at least 1) at fast (pass)
- mos_gain_spread: 1.95079 % (at least -15, at most 15) at slow; 3 values from 2.254e-07 to 1.9508 (pass)
- mos_idle_side: 1.95079 % (at least -15, at most 15) at slow; 3 values from -1.8378 to 1.9508 (pass)
- mos_active_side: -1.64466 % (at least -15, at most 15) at tt; 3 values from -1.6447 to 0.64944 (pass)
- replica_stability: 0 dB (at most 1) at tt; 3 values from 0 to 0 (pass)
- clean_hit_amplitude: 129.848 mV (at least 120) at tt temp=70; 3 values from 129.85 to 134.01 (pass)
- clean_hit_mismatch: 120.956 mV (at least 120) at tt sample 25; 30 values from 120.96 to 141.86 (pass)
- overshoot: -2.38653 % (at most 3) at slow; 3 values from -3.6539 to -2.3865 (pass)
- buffer_gain: 0.978475 (at least 0.95) at fast; 3 values from 0.97847 to 0.98372 (pass)
- injected_charge_mismatch: 12522.7 e (at least 5449, at most 5787) at tt sample 23; 30 values from 3499.7 to 12523, 26 outside (fail)
- small_hit_gain: -10.1584 % (at least -10, at most 10) at fast; 3 values from -10.158 to -2.7081, 1 outside (fail)
- model_agreement_200f: 1.00603 % (at most 5) at slow; 3 values from 0.41267 to 1.006 (pass)
- buffer_source_margin: 0.0657804 V (at least 0.05) at slow; 3 values from 0.06578 to 0.11994 (pass)
