| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak buffer output for 5618 e, on the extracted core | at least 120 | 120.31 | mV | tt | 120.31 | 120.31 | met on the schematic |
| 5618 e pulse back within 5% of its height from the baseline | at most 5 | 1.0605 | us | tt | 1.0605 | 1.0605 | met on the schematic |
| 5618 e pulse height at every corner, 85% of the typical minimum | at least 102 | 104.48 | mV | slow | 104.48 | 137.41 | met on the schematic |
| charge gain against the typical corner's, corner control acting | at least -15, at most 15 | 14.211 | % | fast | -13.156 | 14.211 | met on the schematic |
| charge gain against typical just on the idle side of the control's switching point | at least -15, at most 15 | -13.156 | % | slow | -13.156 | 8.5503 | met on the schematic |
| charge gain against typical just on the active side of the control's switching point | at least -15, at most 15 | 14.362 | % | fast | -11.376 | 14.362 | met on the schematic |
| INL of peak output against measured charge, 1000 to 20000 e, of full scale | at most 2 | 1.4544 | % | tt | 1.2491 | 1.4544 | met on the schematic |
| ENC estimate, output .noise 1 kHz to 1 GHz over the same run's gain, 100 fF detector | at most 200 | 70.814 | e | fast | 64.569 | 70.814 | met on the schematic |
| ENC estimate, stretch | at most 130 | 70.814 | e | fast | 64.569 | 70.814 | met on the schematic (stretch) |
| output baseline under fixed-seed mismatch at typical, untrimmed | at most 15 | 3.1382 | mV | tt, sigma of 30 samples | 3.1382 | 3.1382 | met on the schematic |
| supply current with the reference current, corner control idle | at most 40 | 37.856 | uA | tt | 37.856 | 37.856 | met on the schematic |
| model against transistors, peak output for 5618 e at the same corner | at most 5 | 1.3857 | % | fast | 0.28202 | 1.3857 | met on the schematic |
| distance from baseline 5 us after a 20000 e hit, of the peak height | at most 5 | 0.0063707 | % | slow | 0.0045595 | 0.0063707 | met on the schematic (stretch) |
| phase margin of the CSA feedback loop with its real loads | at least 60 | 64.59 | deg | slow | 64.59 | 74.032 | met on the schematic |
| from a 10 us supply ramp to the baseline within 5 mV of its final value | at most 200 | 61.35 | us | fast | 46.05 | 61.35 | met on the schematic |
| share of a hit's charge left on Cin through the model's finite A0; at most 10% keeps its move against typical's 3% within half the gain spread limit | at most 10 | 6.7678 | % | fast | 1.9886 | 6.7678 | met on the schematic |
| MF discharge beyond the detector leakage; below 0.2 nA a 5618 e hit takes over 5 us, above 2 nA MF eats the peak | at least 0.2, at most 2 | 0.95776 | nA | slow | 0.95776 | 1.1119 | met on the schematic |
| MF discharge beyond the leakage in every mismatch sample | at least 0.2, at most 2 | 1.4887 | nA | tt sample 30 | 0.7994 | 1.4887 | met on the schematic |
| MF discharge within 30% of its 1.03 nA at tt, so the return and the ballistic loss hold over corners | at least 0.72, at most 1.34 | 1.1119 | nA | fast | 0.95776 | 1.1119 | met on the schematic |
| largest change of out within 200 ns when the control's latch flips, in electrons of the same run's gain | at most 100 | 19.066 | e | fast temp=70 | 3.2172 | 19.066 | met on the schematic |
| 1 when the control is idle from 0 to 70 C | at least 1 | 1 |  | tt vdd=1.7 | 1 | 1 | met on the schematic |
| 1 when both switching temperatures lie inside 0 to 70 C | at least 1 | 1 |  | fast | 1 | 1 | met on the schematic |
| charge gain against typical with nominal passives, control acting | at least -15, at most 15 | 5.1761 | % | slow | -5.0315 | 5.1761 | met on the schematic |
| the same just on the idle side of the switching point | at least -15, at most 15 | -9.686 | % | fast | -9.686 | 5.1761 | met on the schematic |
| the same just on the active side of the switching point | at least -15, at most 15 | 7.1113 | % | slow | -5.0035 | 7.1113 | met on the schematic |
| peaking of the feedback replica's closed-loop response, its loop's stability | at most 1 | 0 | dB | tt | 0 | 0 | met on the schematic |
