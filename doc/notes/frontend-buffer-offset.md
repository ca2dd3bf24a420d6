# Buffer offset under mismatch

The first buffer held its 10 mV row without samples (0.41 mV worst), but 40 mismatch samples gave HOLD - VIN a
sigma of about 6.2 mV at every corner and a worst of 13.3 mV. The fold sinks (0.75 by 2 um) gave 5.0 mV of it
and the PMOS pair (4 by 1 um) 2.8 mV, from mismatch runs with one device group varied at a time. A
sensitivity run at the operating point also showed that the narrow fold sinks carried 0.64 uA, not the drawn
0.75 uA, so only 0.09 uA ran in each cascode branch.

## 1 Fix

Each device that the offset passes through was sized for its share. The sinks keep the NB unit's current
density, so their area can only grow with L squared, and 7 by 16 um carries 0.77 uA at typical (0.69 uA at
slow, 0.86 uA at fast). The pair at 24 by 3 um (four fingers) reaches a gm/I near 18, which also divides the
sinks' and the mirror's current errors referred to the input.

| Device | First circuit | Now | Offset sigma now (mV, tt) |
|---|---|---|---|
| M2, M3 pair | 4 by 1 um | 24 by 3 um, ng 4 | 0.75 |
| M4, M5 fold sinks | 0.75 by 2 um | 7 by 16 um | 0.65 |
| M8, M9 mirror | 1 by 2 um | 3 by 6 um | 0.34 |
| C1 | 18 by 18 um | 21 by 21 um | |

The OTA now takes 2.08 uA at typical (1.83 uA before), because the cascodes carry about 0.22 uA each.

## 2 Phase margin

With the mirror at 4 by 8 um the margin fell to 55.7 deg at fast, because the mirror's gate capacitance puts
a pole near the loop's unity gain. A 3 by 6 um mirror and C1 of 21 by 21 um (0.66 pF) restore 66 deg. The
results below are from `signoff sim signoff/pixel.toml buf_dc buf_pm` with 12 samples for buf_dc and none for
buf_pm.

| Corner | Offset mean (mV) | Offset sigma (mV) | Worst \|VIN - HOLD\| (mV) | Phase margin (deg) |
|---|---|---|---|---|
| tt | +0.29 | 1.17 | 2.32 | 66.7 |
| slow | +0.23 | 1.13 | 2.11 | 67.1 |
| fast | +0.44 | 1.22 | 2.66 | 66.3 |

At the corner crossings without mismatch the margin is 63.6 to 69.8 deg and the error at most 0.26 mV.
