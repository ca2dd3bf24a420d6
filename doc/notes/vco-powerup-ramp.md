# VCO power-up: a slow VDDD ramp stalls

## 1 Finding

The power-up bench of the whole VCO (`vco_powerup`: VDD and the bias ramp in 20 us, VDDD 200 us late, VOK
from the `pwrok` detector, full-scale light) first ramped VDDD from 220 to 240 us. On the kit's model it
stopped at 234.9 us at tt with "Timestep too small" on VDARK, also with abstol 1e-10. A rerun with every
node saved showed the detector's output node rising from 0.16 V to 1.03 V over its last eight points, with
VDD's current rising from 5.4 uA to 41 uA, while VOK was still low and no node was outside the rails by
more than the logic bridges' internal offset. The drivers' own `powerup` bench takes the same 20 us ramp
through the same detector at every corner, so the VCO's load on PB and VOK makes the difference.

## 2 Runs

| Run | Model | VDDD rise | Result at tt |
|---|---|---|---|
| 1 | kit | 20 us | stops at 234.9 us |
| 2 | kit | 1 us | runs to 500 us in 42 s: EVT at most 21.2 mV, OUT and the summing node within 0.084 mV of VDARK |
| 3 | stand-in (Newton limiting) | 20 us | runs to 500 us in 44 s: EVT at most 19.9 mV, the same 0.084 mV, VOK at VDDD = 0.90 V |
| 4 | kit, drawn core extracted | 1 us | stops at 3.02 us: the bench's ideal bias sources, ramping with VDD, pulled PB to -0.35 V |
| 5 | kit, drawn core extracted, bias after VDD | 1 us | runs to 500 us at tt, slow and fast: EVT at most 14.6, 18.5 and 22.1 mV, OUT within 0.087, 0.081 and 0.100 mV |

## 3 Fix

The bench ramps VDDD in 1 us, as the chain does, so the rows run on the kit's model at every corner, and
its bias currents start at 20 us, once VDD is up, as a bias generator's would. Runs 1 to 3 had the bias
ramping with VDD and the schematic core. The
20 us ramp stays listed in `signoff/pending` (vco_powerup_ramp) with the stand-in's figures, since the
circuit holds the same state on both models.

## 4 The 20 us ramp on the drawn core

The 20 us VDDD ramp (220 to 240 us) was run again on the drawn core, extracted, with the bias starting
after VDD as in run 5, through `signoff sim signoff/pixel.toml vco_powerup` from copies of the work tree
of 2026-12-23 with only the VDDD source and the option line changed. The deck's options are reltol 1e-5,
xtrtol 7 and abstol 1e-10.

| Run | Options | tt | slow | fast |
|---|---|---|---|---|
| 6 | the deck's | EVT 19.86 mV, OUT within 0.087 mV | EVT 30.29 mV, OUT within 0.081 mV | stops at 232.1 us |
| 7 | xtrtol 14, chgtol 1e-13 | EVT 19.86 mV, OUT within 0.095 mV | EVT 30.29 mV, OUT within 0.077 mV | stops at 21.7 us, as the bias starts |
| 8 | abstol 1e-9 | | | stops at 232.6 us |
| 9 | xtrtol 14 | | | stops at 21.7 us |
| 10 | method gear | stops at 233.9 us | EVT 28.45 mV, OUT within 0.077 mV | EVT 29.20 mV, OUT within 0.098 mV |

Every run that reached its end met the three rows with a wide margin (100 mV, 10 mV and 10 mV), and VOK
rose at VDDD = 0.84 to 0.96 V. Each option set that carried one corner through the ramp stopped another,
at the detector's switching (232 to 234 us) or as the bias starts. The 20 us ramp therefore stays listed
with a 'tool:' reason after these five recorded attempts, and the bench keeps the 1 us ramp, which runs at
every corner with the deck's options.

