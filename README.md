# TahPixelCharge

TahPixelCharge is the charge-sensitive amplifier of one pixel of a hybrid silicon pixel
readout chip in SKY130. It collects positive charge from a 100 fF sensor, and its buffered
output falls by about 22 uV per electron, linear from 1000 to 20000 electrons, with an ENC
near 100 e rms. It runs from 1.8 V (1.7 to 1.9 V) at 0 to 70 C and draws 30 uA.

```
                        vdd
                         |
 bump pad  in --+--[ csa_gain ]-- csa_out --[ csa_buffer ]-- out (1 pF load)
                |        | fold
                +--[ csa_feedback ]--+       Cf (5.5 fF MIM) and MF from csa_out to in
                         |   ^ ctl
                  [ csa_control ]--> 4 uA extra sink into fold at the fast, hot corner
                         |
                  [ csa_bias ] <-- ibias, 1 uA from outside the pixel
```

The gain stage is a folded cascode with one wide, short pMOS input device. The feedback
capacitor is reset by a subthreshold pMOS (MF) whose gate comes from a full-size replica
of the gain stage. The buffer is a pMOS source follower. The corner control senses the
input device's gate-source voltage against two nMOS thresholds and, where the gain stage is
weakest (ff and hot), adds 4 uA at the fold node through a gate slowed to about 20 us.

## Results

Every figure below is from the schematic with estimated wire loads (the core is not drawn
yet), from the sign-off run of the first cut, `signoff run signoff/tahpixelcharge.toml` at
the commit that last changed this table. Corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, 0 C,
passives high) and fast (ff, 1.9 V, 70 C, passives low).

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| peak output for 5618 e (mV) | at least 120 at tt, 102 at every corner | 126.4 | 105.0 | 154.9 |
| gain (uV/e) | | 22.50 | 18.69 | 27.57 |
| return of a 5618 e hit within 5% (us) | at most 5 at tt | 1.64 | 1.98 | 1.57 |
| gain spread against tt, control acting (%) | within 15 | 0 | -16.9 (open) | +22.5 (open) |
| spread just on the idle side of the switch (%) | within 15 | -0.0 | -16.9 (open) | +16.5 (open) |
| spread just on the active side of the switch (%) | within 15 | -0.1 | -16.7 (open) | +23.0 (open) |
| spread with nominal passives (%) | within 15 (own row) | 0 | +3.9 | -2.0 |
| INL, 1000 to 20000 e (% of full scale) | at most 2 | 0.41 | 0.52 | 0.30 |
| ENC estimate, 100 fF detector (e rms) | at most 200 (stretch 130) | 92.6 | 86.9 | 102.0 |
| baseline sigma, 30 mismatch samples (mV) | at most 15 | 4.66 | | |
| supply current, control idle (uA) | at most 40 | 30.3 | | |
| residual 5 us after 20000 e (%) | stretch, at most 5 | 12.7 | 27.3 | 6.2 |
| loop phase margin (degrees) | at least 60 | 71.7 | 69.9 | 71.6 |
| peaking of the feedback replica's loop (dB) | at most 1 (own row) | 0 | 0 | 0 |
| start-up to within 5 mV (us) | at most 200 | 12.1 | 41.1 | 60.7 |
| MF discharge beyond the leakage (nA) | 0.2 to 2 (own row, also over 30 samples) | 0.55 | 0.47 | 0.62 |
| control turn-on and turn-off (C) | inside 0 to 70 at fast (own row) | idle | idle | 53 and 39 |
| model against transistors (%) | at most 5 | not built | | |

The ENC is an estimate: output noise from .noise, 1 kHz to 1 GHz, over the gain of a hit
in the same run. The gain spread rows are open because the feedback capacitor alone moves
by +24.6% and -20.9% at the kit's capacitor corners (runs/attempts/gain_spread.rst).
Every open item is listed with its reason in signoff/pending.

## Set-up and main job

The project needs the SKY130 kit under `$PDK_ROOT` (default /opt/pdk), ngspice, xschem,
Python 3 with pip, and `signoff`, the project's sign-off command, installed on the machine.
Only a last line of `SIGNOFF PASS` from `signoff` is signed off. On a fresh machine these
two commands install the Python packages, build the netlists from the xschem schematics and
run:

| command | what it does |
|---|---|
| `make hit` | the whole pixel with one 5618 e hit at tt, printing its figures |
| `make test` | the tests of the measurement code (pytest) |

`make signoff` runs `signoff run` whole on each configuration in signoff/, which is what
CI does after `make test` (.ci/run). `make sim BENCH=noise CORNER=slow` runs one bench at
one corner.

## Layout of the project

| path | contents |
|---|---|
| cells/ | the five leaf cells as xschem schematics |
| spice/ | csa_core and csa_pixel, hand-written SPICE |
| benches/ | the ngspice decks of the sign-off benches, their sensor and injection fixture, and block benches |
| tahpixelcharge/ | the measurement code the benches call, and the spread command |
| tests/ | pytest tests of the measurement code |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | the design review and the design notes |
| runs/attempts/ | records of attempts at rows still missed |
