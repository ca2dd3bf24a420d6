# Error model: the comparators' load on OUT

## Cause

The model bench's core deck loaded OUT with a plain 0.4 pF, so the transistor side of the agreement, the
drawn core's full-scale step over its window on bench phases, held no comparator. A charge that vco_cmp's
input capacitors take from OUT in every P2 (the 4.4 fC a cycle of the first comparators) would have gone
into neither the model's parameters nor the transistors' rate, and the agreement could not show it.

## Fix

The core deck now carries vco_cmp on OUT, driven by the same P1, P1E and P2 as the core, its HI and LO
into two lvldn at the corner's VDDD, and the channel's wire loads (20 fF on OUT, 10 fF on HI and LO) in
place of the 0.4 pF. The step at no signal, which the model takes as its offset charge, and the
full-scale step then include whatever the comparators take. The transistor figure is named
`fs100_transistor_cmp_hz`.

`signoff sim signoff/pixel.toml model --corner C`, work tree of 2026-12-23, before and after the change.
None of these figures depends on the buffer, whose resizing landed between the runs (the fast run gave the
same figures with either buffer).

| Corner | Offset charge, 100 Hz range | Full-scale step | Transistors' full-scale rate | agree_pct |
|---|---|---|---|---|
| tt, 0.4 pF | 0.0932 fC | 10.2951 mV | 102.958 Hz | 0.113 % |
| tt, vco_cmp | 0.0869 fC | 10.2943 mV | 102.950 Hz | 0.116 % |
| slow, 0.4 pF | 0.0291 fC | 10.2389 mV | 102.411 Hz | 0.076 % |
| slow, vco_cmp | 0.0088 fC | 10.2423 mV | 102.445 Hz | 0.073 % |
| fast, 0.4 pF | 0.0933 fC | 10.3561 mV | 103.548 Hz | 0.138 % |
| fast, vco_cmp | 0.0753 fC | 10.3522 mV | 103.508 Hz | 0.158 % |

The comparators take 0.006 to 0.020 fC a cycle, about 0.02 % of the full-scale charge, since vco_core's
1 pF on OUT (note "Comparator load on the integrator") keeps their kick small. The charge is nearly the
same at every signal, so the INL hardly moves, and the agreement stays within 0.16 % against 3 %.
