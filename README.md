# TahPixelCharge

TahPixelCharge is the charge-sensitive amplifier of one pixel of a hybrid silicon pixel
readout chip in SKY130. It collects positive charge from a 100 fF sensor, and its buffered
output falls by about 24 uV per electron at typical, with an INL under 1% from 1000 to
20000 electrons and an ENC near 52 e rms. It runs from 1.8 V (1.7 to 1.9 V) at 0 to 70 C
and draws 31 uA.

```
                        vdd
                         |
 bump pad  in --+--[ csa_gain ]-- out ---+--[ csa_buffer ]-- out (1 pF load)
                |        | fold           |
                +--[ csa_feedback ]-- feedback   Cf (5.1 fF MIM) and MF back to in
                         |   ^ ctl
                  [ csa_control ]--> 1.9 uA extra sink into fold at the fast, hot corner
                         |
                  [ csa_bias ] <-- ibias, 1 uA from outside the pixel
```

The gain stage is a folded cascode with one wide pMOS input device (0.2 um long) and a long
fold sink whose gate is filtered by a long series device and a MOS capacitor. A 300 fF MIM
capacitor (CC) on its output sets the loop's crossover near 2 MHz, which keeps the loop
damped with the buffer's load on it. The feedback capacitor is reset by a subthreshold
pMOS (MF, 0.5 um long, about 0.59 nA) whose gate comes from a half-size replica of the gain
stage through a ratio tap of the reference. The buffer is a 320 um pMOS source follower on
5 uA whose drain is held a fixed step above its gate by a second device (MC), so it passes
0.98 of csa_out. Its current source runs from a local gate line with its own decoupling. The
corner control senses the input device's gate-source voltage against two nMOS thresholds
and, where the gain stage is weakest (ff and hot), adds 1.9 uA at the fold node through a
slowed gate. Its latch and feeds run from local copies of the bias lines.

csa_core (the gain stage and the feedback) is drawn by layout/csa_core.tcl in Magic, 76.3 x
52.9 um. The script places one-finger units from the kit's device generators and wires
them: M0 with MR0, M1 with MR1 and M3 with MR3 in common centroid with end dummies of their
own length, and MF at the centroid of its twenty diode units, in its own well because its
body is on in. The core's output is split into out (the gain stage's side) and feedback (Cf
and MF), joined in the pixel, so the loop bench can open the loop above the drawn core.

![csa_core layout](doc/csa_core_layout.png)

## Results

The figures come from the pixel with csa_core drawn and extracted (capacitance only) and
the other blocks as schematics, in the sign-off run of `.ci/run` on a clean clone at commit
b96c9a5 (its table is kept in runs/ci/tahpixelcharge_b96c9a5.md). Corners are tt (1.8 V,
27 C), slow (ss, 1.7 V, 0 C, passives high) and fast (ff, 1.9 V, 70 C, passives low).
signoff's table labels every row "met on the schematic", because three of the four blocks
are schematics.

| figure | limit | value (tt, or worst and range over corners) |
|---|---|---|
| peak output for 5618 e through the injector (mV) | at least 120 at tt, 102 at every corner | 132.9 at tt, 112.2 to 162.4 |
| peak output for an ideal 30 ns, 5618 e pulse (mV) | own rows, at least 120 at tt | 129.8 to 134.0 over 0 to 70 C, 121.0 to 141.9 over 30 samples |
| return of a 5618 e hit within 5% (us) | at most 5 at tt | 1.93 |
| gain spread against tt, control acting (%) | within 15 | -15.6 to +22.2 (pending) |
| gain spread with nominal passives (%) | own rows, within 15 | -1.8 to +2.0 |
| INL, 1000 to 20000 e (% of full scale) | at most 2 | 0.48 to 0.88 |
| gain at 1000 e against 5618 e (%) | own row, within 10 | -2.7 to -10.2 (pending at fast) |
| ENC estimate, 100 fF detector (e rms) | at most 200 (stretch 130) | 51.0 to 56.0 |
| baseline sigma, 30 mismatch samples (mV) | at most 15 | 5.62 |
| supply current, control idle (uA) | at most 40 | 31.4 |
| loop phase margin, closed extracted pixel (degrees) | at least 60 | 61.6 to 69.4 |
| overshoot over the reset ramp, 2 ns hit (%) | own row, at most 3 | -3.7 to -2.4 |
| buffer gain at the peak | own row, at least 0.95 | 0.978 to 0.984 |
| start-up to within 5 mV (us) | at most 200 | 46.4 to 59.7 |
| MF discharge beyond the leakage (nA) | own rows | 0.54 to 0.65, 0.226 to 1.282 over 30 samples at tt and slow |
| pseudo-hit of a control switch (e) | own row, at most 100 | 4.8 to 34.0 |
| model against transistors, 5618 e peak (%) | at most 5 | 0.10 to 1.28, and 0.41 to 1.01 at 200 fF |
| charge of the nominal hit over 30 samples (e) | own row, 5449 to 5787 | 3500 to 12523 (pending) |
| residual 5 us after 20000 e (%) | stretch, at most 5 | 10.3 to 16.6 (missed) |

The pulse peaks 240 to 300 ns after a hit, because a 300 fF capacitor on the core's output
keeps the loop damped with the buffer's 1 pF load. The datasheet, doc/datasheet.rst, gives
every figure with its source and run, the supply step and leakage figures, the layout's
matching and the open items. The review's findings and their repairs are in
doc/design_review.rst, the design failures in doc/design_notes.rst, the crossings of the
specification's ranges in doc/crossings.rst, the attempts at missed rows in runs/attempts/,
and every open item with its reason in signoff/pending. csa_core alone passes DRC, LVS and
extraction in signoff/csa_core.toml, with its own rows on the pixel's clean-source peak and
peaking time at each corner. Three planted faults (tests/cases/faults) are caught by
`signoff run`: a buffer follower with its body on vdd (hit_amplitude), the vcasn diode
drawn 1.8 um wide (the model's charge_loss) and an MR1 unit on in (LVS of csa_core).

## Set-up and main job

The project needs the SKY130 kit under `$PDK_ROOT` (default /opt/pdk), ngspice, xschem,
Magic, KLayout, Python 3 with pip, and `signoff`, the project's sign-off command, installed on the machine.
Only a last line of `SIGNOFF PASS` from `signoff` is signed off. On a fresh machine these
two commands install the Python packages, build the netlists from the xschem schematics and
the core's layout from its Magic script, and run:

| command | what it does |
|---|---|
| `make hit` | the whole pixel with one 5618 e hit at tt, printing its figures |
| `make test` | the tests of the measurement code (pytest) |

`make enc-sweep` and `make linearity-record` run the records too long for CI and write their
tables into doc/records, and `make plots` draws the datasheet's plots from them. `make
signoff` runs `signoff run` whole on each configuration in signoff/, which is what
CI does after `make test` (.ci/run). `make sim BENCH=noise CORNER=slow` runs one bench at
one corner. `make layout-png` redraws the layout picture from the GDS.

## Layout of the project

| path | contents |
|---|---|
| cells/ | the five leaf cells as xschem schematics |
| spice/ | csa_core and csa_pixel, hand-written SPICE |
| benches/ | the ngspice decks of the sign-off benches, their sensor and injection fixture, and block benches |
| tahpixelcharge/ | the measurement code the benches call, the spread and model commands, the Python model, the records and the plots |
| tests/ | pytest tests of the measurement code and the model, and the planted faults in tests/cases/faults |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| layout/ | the Magic script that draws csa_core, and the KLayout script that draws its picture |
| doc/ | the datasheet with its plots and record tables, the design review, the design notes and the crossings record |
| runs/attempts/ | records of attempts at rows still missed |
| runs/crossings/ | the configurations and the script of the crossings runs |
