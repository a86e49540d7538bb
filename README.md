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

The extracted figures come from the pixel with csa_core drawn and extracted (capacitance
only) and the other blocks as schematics, in the sign-off run of `.ci/run` on a clean clone
at commit 18377d7 (its table is kept in runs/ci/tahpixelcharge_18377d7.md). The schematic
peaks come from `signoff sim signoff/tahpixelcharge.toml hit --corner CORNER --schematic` at
the same commit (runs/hit/hit_schematic_18377d7.txt). The loop and replica benches open the
loop between the core's leaves, so they run on the schematic leaves with the extraction's
wire totals. Corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, 0 C, passives high) and fast
(ff, 1.9 V, 70 C, passives low). signoff's table labels every row "met on the schematic",
because three of the four blocks are schematics.

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| peak output for 5618 e, extracted (mV) | at least 120 at tt, 102 at every corner | 120.3 | 104.5 | 137.4 |
| peak output for 5618 e, schematic (mV) | | 129.2 | 110.7 | 149.1 |
| gain (uV/e) | | 21.42 | 18.60 | 24.46 |
| return of a 5618 e hit within 5% (us) | at most 5 at tt | 1.06 | 1.18 | 1.00 |
| gain spread against tt, control acting (%) | within 15 | 0 | -13.2 | +14.2 |
| spread just on the idle side of the switch (%) | within 15 | -1.2 | -13.2 | +8.6 |
| spread just on the active side of the switch (%) | within 15 | +1.0 | -11.4 | +14.4 |
| spread with nominal passives (%) | within 15 (own row) | 0 | +5.2 | -5.0 |
| INL, 1000 to 20000 e (% of full scale) | at most 2 | 1.45 | 1.41 | 1.25 |
| ENC estimate, 100 fF detector (e rms) | at most 200 (stretch 130) | 65.1 | 64.6 | 70.8 |
| baseline sigma, 30 mismatch samples (mV) | at most 15 | 3.14 | | |
| supply current, control idle (uA) | at most 40 | 37.9 | | |
| residual 5 us after 20000 e (%) | stretch, at most 5 | 0.005 | 0.006 | 0.005 |
| loop phase margin (degrees) | at least 60 | 71.9 | 64.6 | 74.0 |
| peaking of the feedback replica's loop (dB) | at most 1 (own row) | 0 | 0 | 0 |
| start-up to within 5 mV (us) | at most 200 | 46.1 | 50.5 | 61.4 |
| MF discharge beyond the leakage (nA) | 0.72 to 1.34 (own row), 0.2 to 2 over 30 samples | 1.03 (0.80 to 1.49) | 0.96 | 1.11 |
| pseudo-hit of a control switch, 0 and 70 C (e) | at most 100 (own row) | 5.2, 3.7 | 5.4, 3.2 | 5.2, 19.1 |
| control turn-on and turn-off (C) | inside 0 to 70 at fast (own row) | idle | idle | 52 and 39 |
| model against transistors, 5618 e peak (%) | at most 5 | 0.28 | 0.96 | 1.39 |
| charge left on Cin by finite gain, model (%) | at most 10 (own row) | 3.18 | 1.99 | 6.77 |

The model's figures come from its command bench on the extracted core's block runs. The
datasheet, doc/datasheet.rst, has every figure with its source and run, the model's
parameters, the ENC sweep against detector capacitance, the linearity record and the plots.

The ENC is an estimate: output noise from .noise, 1 kHz to 1 GHz, over the gain of a hit
in the same run. The crossings of the specification's ranges are recorded in
doc/crossings.rst, the attempts at missed rows in runs/attempts/, and every open item with
its reason in signoff/pending. csa_core alone passes DRC, LVS and extraction in
signoff/csa_core.toml, with 4.35 fF of wiring on in, 5.54 fF on out and 0.148 fF from in to
out. Three planted faults (tests/cases/faults) are caught by `signoff run`: a buffer
follower with its body on vdd (hit_amplitude), the vcasn diode at L=1 (the model's
charge_loss) and an MR1 finger on in (LVS of csa_core).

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
