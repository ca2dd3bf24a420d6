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
