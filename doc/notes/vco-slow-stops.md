# Whole VCO at slow: the step collapses in vco_fs and vco_recover

## 1 Finding

At the slow corner (ss, 3.0 V, 0 C, wcs passives) the whole-VCO benches on the kit's model stopped with
"Timestep too small", the step at 1.25e-18 s, where tt and fast ran to their ends with the same decks:
vco_fs at 9.20 ms, before its first event, and vco_recover at 500.2 us. Both stops fell 0.2 us after a
clock edge. As in the chain (note "Whole channel: the time step collapses at edges"), the step had been
forced below 1e-15 s at an edge, where the default abstol of 1e-12 A on source currents cannot be met.

## 2 Attempts

Each attempt is `signoff sim whole/whole.toml BENCH --corner slow` on the kit's model, from a copy of the
work tree with only the deck's `.option` line changed, run on 2026-12-23. The schematic core was used
(the drawn core came later the same day) except where a row names the drawn core (extracted, capacitance
only).

| Bench | Attempt | Options beyond reltol 1e-5 and xtrtol 7 | Result |
|---|---|---|---|
| vco_fs | 1 | none | stops at 9.20 ms, before the first event |
| vco_fs | 2 | abstol 1e-10 | stops at 20.80 ms on VDARK, after the first two events (8.80 ms and about 18.8 ms), before the third |
| vco_fs | 3 | abstol 1e-10, method gear | stops at 21.70 ms, cause unrecorded, again before the third event |
| vco_fs | 4 (drawn core) | chgtol 1e-13, xtrtol 14 | runs to its end: 102.56 Hz, against 102.53 Hz from its own step and window |
| vco_recover | 1 | none | stops at 500.2 us |
| vco_recover | 2 | abstol 1e-10 | runs to its end: first event 11.50 ms after full scale, OUT held at 1.0028 V |
| vco_recover | 3 (drawn core) | none | stops at 5.40 ms |
| vco_recover | 4 (drawn core) | abstol 1e-10 | stops at 2.70 ms |
| vco_recover | 5 (drawn core) | chgtol 1e-13, xtrtol 14 | stops at 7.10 ms |
| vco_recover | 6 (drawn core) | method gear | runs to its end: first event 11.30 ms after full scale, OUT held at 0.9943 V (1 h 53 min of wall time) |

abstol 1e-10 was then tried at tt and fast. It stopped vco_recover at tt at 1.90 ms on the schematic core
and at 200 us on the drawn core, and at fast at 300 us on the drawn core, where the deck's own options ran
to the end at both corners on the schematic core.

Attempt 2 of vco_fs printed, from the data before its stop, the slow corner's headroom across its first
window: OUT at most 2.188 V (VDD 3.0 V), and the summing node within 60 mV above and 75 mV below VDARK.

On the stand-in model (the kit's PSP 103 with Newton limiting, `make own BENCH=vco_fs CORNER=slow` with
abstol 1e-10 in the deck) vco_fs ran to its end at slow: events at 8.80 and 28.80 ms, so 100.0 Hz over two
periods, against 99.85 Hz from the run's own step (9.986 mV) and window (-1000.1 mV); OUT at most 2.188 V
and the summing node within 75.3 mV of VDARK. These are stand-in figures.

## 3 Fix

vco_fs keeps its options. Neither abstol nor gear carried it past its third event at slow on the schematic
core, and chgtol 1e-13 with xtrtol 14, which carried it to its end at slow on the drawn core (attempt 4,
102.56 Hz), stop it at tt at 1.60 ms. No one deck therefore runs all three corners, and fs_100 stays
pending with a 'tool:' reason, with the figures of each corner beside it.

vco_recover at slow on the drawn core stopped in three recorded attempts (3 to 5) and ran to its end with
gear integration (attempt 6): 11.30 ms against 20 ms, the same figure as the stand-in model gives with the
deck's own options (`make own BENCH=vco_recover CORNER=slow`, stand-in figure: 11.30 ms, OUT held at
0.9943 V). Gear then carried tt and fast to their ends too, with 12.60 and 14.00 ms, the figures of the
trapezoidal runs there, so the vco_recover deck now uses gear. Its row stays listed only for its run time.
