# kakapo-pixel

kakapo-pixel is IHP SG13G2 IP for an epiretinal prosthesis: one stimulating pixel channel. A photodiode's
integrated charge is sampled and held, a switched-capacitor VCO turns the held signal into an event rate
that follows brightness linearly up to 100 Hz (two ranges, about 50 and 100 Hz, selected by a second equal
sampling capacitor), and a SystemVerilog sequencer makes each event a charge-balanced biphasic pulse of
10 or 30 uA into 10 kOhm and 100 nF.

```
 IPH + CPD                 VDARK                                              IREF 1 uA
    |                        |                                                    |
  [pix]-OUT->[sh]-HOLD->[buf]-VIN->[vco_core]-OUT->[vco_cmp]-HI,LO->[lvldn]->[vco_ctl]-EVT->[seq]
 [rstref]   [bias] NB, PB, IDRV   [pwrok] VOK   [lvlup] x16 from the logic    [drv]-ELEC-> 10 kOhm + 100 nF -> VMID
```

vco_ctl and seq are synthesised logic at VDDD. Each control that the VDD domain needs leaves the logic
through an up shifter that VOK clamps to the reset state while VDDD is absent.

## 1 Results

The table below is signoff's specification table from `signoff run signoff/pixel.toml`, run by
`.ci/run` on a clean clone of commit e17ee48 on 2026-12-24. Every bench that holds vco_core simulates the drawn
core's extracted netlist (capacitance only). Rows whose bench holds nothing else are marked "met"; the others
hold further blocks as schematics with estimated wire loads and are marked "met on the schematic". The same run
gave SIGNOFF PASS for `signoff/vco_core.toml` (no DRC error, LVS match, step_nonlin met at tt, slow and
fast), caught all seven planted faults (six in this configuration, one in the core's), and ended SIGNOFF OPEN for the channel with every failure on the
pending list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole channel at typical, 100 Hz range, light for about 0.9 V: worst of pulse-rate error (% of 100 Hz full scale, against the held signal) and phase-width error (% of 500/100/500/1000 us) | at most 20 |  | % |  |  |  | not measured |
| Whole channel at every corner: the same figure as main_tt | at most 20 |  | % |  |  |  | not measured |
| Start-up: \|charge into the electrode\| from a supply ramp (vdd first, vddd late, 30 uA selected) through reset, before any VCO event | at most 0.15 | 1.9874e-05 | nC | slow | 1.5017e-05 | 1.9874e-05 | met on the schematic |
| Full-scale frequency, 100 Hz range, 1.0 V signal, mean of two periods (extracted VCO core) | at least 80, at most 120 |  | Hz |  |  |  | not measured |
| Integrator step charge, 100 Hz range over 50 Hz range, under mismatch (extracted VCO core) | at least 1.94, at most 2.06 | 2.0084 |  | tt sample 1 | 1.9987 | 2.0084 | met |
| Integrator step nonlinearity over 0.1 to 1.0 V, % of full-scale step, worse of both ranges (extracted VCO core) | at most 0.5 | 0.036625 | % | slow | 0.021872 | 0.036625 | met |
| \|Hold droop\| over 100 ms at 70 C (schematic) | at most 10 | 0.090959 | mV | slow temp=70 | 0.0241 | 0.090959 | met on the schematic |
| Sample-and-hold buffer phase margin, loaded by the VCO input (schematic) | at least 55 | 66.266 | deg | fast | 66.266 | 67.118 | met on the schematic |
| Stability: integrator amplifier phase margin in its transfer-phase feedback (schematic) | at least 55 | 89.01 | deg | fast | 89.01 | 89.407 | met |
| \|Charge imbalance\| before Zero at 10 uA (isel=0) and 30 uA (isel=1), every corner (schematic) | at most 3 | 0.13596 | % | fast isel=0 | 0.022579 | 0.13596 | met on the schematic |
| \|Charge imbalance\| before Zero at 10 and 30 uA under mismatch at every corner (schematic) | at most 3 | 0.47555 | % | fast isel=0 sample 12 | 0.00035738 | 0.47555 | met on the schematic |
| Quiescent current of vdd and vddd, reference branch included, electrode current excluded, from a transient (schematic) | at most 16 |  | uA |  |  |  | not measured |
| Average-rate INL over 0.1 to 1.0 V, 100 Hz range, % of full scale (model) | at most 1 | 0.029565 | % | fast | 0.018122 | 0.029565 | met on the schematic |
| Average-rate INL over 0.1 to 1.0 V, 50 Hz range, % of full scale (model) | at most 1 | 0.030128 | % | slow | 0.008941 | 0.030128 | met on the schematic |
| \|Model full-scale frequency / transistor full-scale frequency - 1\|, 100 Hz range, same corner | at most 3 | 0.15814 | % | fast | 0.073431 | 0.15814 | met on the schematic |
| Stretch: INL at most 0.3 %, 100 Hz range (model) | at most 0.3 | 0.029565 | % | fast | 0.018122 | 0.029565 | met on the schematic (stretch) |
| Stretch: INL at most 0.3 %, 50 Hz range (model) | at most 0.3 | 0.030128 | % | slow | 0.008941 | 0.030128 | met on the schematic (stretch) |
| Stretch: range below full scale, 50 Hz range, over which the rate stays within 10 % of the linear fit (model) | at least 34 | 38.7 | dB | tt | 38.7 | 47.3 | met on the schematic (stretch) |
| Sequencer self-checking bench: mismatches against its reference timing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer outputs that are unknown (x or z) after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst routed setup slack at slow and fast Liberty corners, 5 % derate | at least 0 | 999.54 | ns | tt | 999.54 | 999.54 | met |
| Worst routed hold slack at slow and fast Liberty corners, 5 % derate | at least 0 | 0.1223 | ns | tt | 0.1223 | 0.1223 | met |
| Detailed-routing violations of the sequencer's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Buffer \|VIN - HOLD\| over HOLD = 0.3 to 1.3 V under mismatch at every corner (schematic) | at most 10 | 2.6599 | mV | fast sample 1 | 0.19015 | 2.6599 | met on the schematic |
| \|VDARK - VIN\| of a pixel with no light after a 2 ms frame, under mismatch at every corner (schematic) | at most 10 | 5.4139 | mV | fast sample 9 | 0.079019 | 5.4139 | met on the schematic |
| VDDD at which VOK rises on a slow VDDD ramp, mean +- 3 sigma of 12 mismatch samples (schematic) | at least 0.75, at most 1.08 | 0.75707 | V | fast, 3sigma of 12 samples | 0.75707 | 1.0263 | met on the schematic |
| Worst distance of a comparator decision from its threshold, both comparators (schematic) | at most 20 | 12.306 | mV | fast | 4.4149 | 12.306 | met on the schematic |
| 1 if an event comes before the end of the first sample after reset, with an empty hold capacitor (drawn core extracted, other cells schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Time from full-scale light to the first event after a slightly negative signal held OUT near VLO (drawn core extracted, other cells schematic) | at most 20 |  | ms |  |  |  | not measured |
| EVT's highest level from a supply ramp with VDDD 200 us late to 200 us after RSTN rises, full-scale light (drawn core extracted, other cells schematic) | at most 100 | 22.137 | mV | fast | 14.569 | 22.137 | met on the schematic |
| \|OUT - VDARK\| while VDDD is late: the VOK-low state holds the integrator cleared (drawn core extracted, other cells schematic) | at most 10 | 0.10042 | mV | fast | 0.08098 | 0.10042 | met on the schematic |
| \|Summing node - VDARK\| while VDDD is late (drawn core extracted, other cells schematic) | at most 10 | 0.10033 | mV | fast | 0.080916 | 0.10033 | met on the schematic |
| Electrode current peak in the first 10 us of each phase over that phase's settled current, worse of both onsets, at 10 and 30 uA (schematic) | at most 1.5 | 1.1406 |  | fast isel=1 | 1.0759 | 1.1406 | met on the schematic |
| Least gap between phase pairs at each switch's threshold (schematic) | at least 20 | 32.529 | ns | fast | 32.529 | 57.301 | met on the schematic |
| \|Electrode charge\| when Zero opens after a 100 us reset at the end of a 30 uA cathodic phase (schematic, sequencer as logic) | at most 0.15 | 0.053338 | nC | slow | 0.046998 | 0.053338 | met on the schematic |

The whole VCO's dark start (vco_dark, row dark_start) now runs in the sign-off at tt, slow and fast, with
looser step control (chgtol 1e-13, xtrtol 14) that moved the integrator's step per cycle by at most 0.61 uV
of 10.1 mV against the default options (note "Whole VCO: where the run time goes", section 6). The other
rows of the whole VCO and the whole channel (main_tt, main_all, fs_100, iq and vco_recover) have no figure
under sign-off, and each stands in `signoff/pending` with its reason, a 'tool:' reason for all but
vco_recover. The whole VCO costs 65 to 160 s of CPU a simulated millisecond on the kit's model, so those
benches run outside CI (`make whole`). On the kit's model, which has no Newton voltage limiting, the chain
and iq stop with "Timestep too small" once an edge has forced the step below 1e-15 s (note "Whole channel:
the time step collapses at edges"), and no one option set carries vco_fs through all three corners.
Outside CI, on the kit's model and the drawn core, vco_fs gives 103.09, 102.56 and 103.63 Hz at tt, slow and
fast (slow with the looser step control, which stops tt), and vco_recover, with gear integration, 12.60,
11.30 and 14.00 ms (tt, slow, fast) against 20 ms; vco_recover is listed only for its run time. The
document "Whole-VCO and whole-channel runs" records each such run, failures too. The datasheet
(`doc/datasheet.md`) gives the error budget and the curves.

## 2 Drawn core

vco_core is drawn by `layout/vco_core.tcl`, one Magic script with the kit's device generators (`make
layout`), and signed off alone by `signoff run signoff/vco_core.toml`: no error in the kit's KLayout deck, an
LVS match, and step_nonlin on the extracted core at tt, slow and fast. CS1 and CS2 are two 25 fF units each in
a common centroid inside a ring of twelve dummies, CI1 and CI2 stand mirrored about CW, and the OTA's input
pair is interdigitated. `signoff/pixel.toml` takes the same layout, so every bench that holds vco_core
simulates its extracted netlist (capacitance only). The document "Drawn VCO core" describes the floorplan.

![vco_core layout](doc/vco_core_layout.png)

The picture is generated from the GDS by `scripts/layout_png.py` (`make layout-png`).

## 3 Stand-in figures

These are stand-in figures, not sign-off figures: the whole channel on a copy of the kit's PSP 103 with
Newton voltage limiting (`models/psp103-limiting.patch`, built from the kit's own source), outside signoff.
`make -j3 standin` runs `make own BENCH=chain CORNER=<corner>` at tt, slow and fast. The figures below come
from ngspice runs, on 2026-12-23, of the decks that the `own` target assembled from the sources that commit
9d1c120 carries, with the same options (schematic core); `make standin` itself was written afterwards, and
its first run to its end is the slow and fast pair on the drawn core below.

| Corner | Held signal | Rate (expected) | Cathodic, gap, anodic, Zero (us) | main figure (at most 20 %) | CPU |
|---|---|---|---|---|---|
| tt | 0.918 V | 91.74 Hz (91.79 Hz) | 499.87, 100.13, 499.87, 999.86 | 0.130 % | 5863 s |
| slow | 0.917 V | 91.74 Hz (91.75 Hz) | 499.84, 100.16, 499.84, 999.83 | 0.158 % | 8228 s |
| fast | 0.914 V | 91.74 Hz (91.42 Hz) | 499.89, 100.11, 499.89, 999.88 | 0.327 % | 5909 s |

The drawn core raises the step by about 3 % (the datasheet's error budget). The chain on the drawn core,
`make own BENCH=chain CORNER=tt` from a copy of the work tree of 2026-12-23 that carries the layout, gave
the figures below at tt, and `make -j2 standin STANDIN_CORNERS="slow fast"` on a clone of commit 44ca141
ran to its end and gave those at slow and fast.

| Corner | Held signal | Rate (expected) | Cathodic, gap, anodic, Zero (us) | main figure (at most 20 %) | CPU |
|---|---|---|---|---|---|
| tt, drawn core | 0.918 V | 95.24 Hz (91.77 Hz) | 499.87, 100.13, 499.87, 999.86 | 3.47 % | 5212 s |
| slow, drawn core | 0.918 V | 93.46 Hz (91.76 Hz) | 499.84, 100.16, 499.84, 999.83 | 1.69 % | 7521 s |
| fast, drawn core | 0.914 V | 94.34 Hz (91.41 Hz) | 499.89, 100.11, 499.89, 999.88 | 2.93 % | 5327 s |

The quiescent current on the stand-in is 13.07 uA at tt against 16 uA (iq deck, 3.5 ms, in the CI run of
commit e17ee48), 0.7 uA more than before the dark path was resized (12.35 uA).
CI runs this iq deck on the stand-in at tt beside the sign-off (`make standin-iq`) and fails if the figure is
missing or above the specification's 16 uA.
The logic's gates are XSPICE, so only its port buffers draw from VDDD (7.5 nA). The document "Whole-VCO and
whole-channel runs" gives the kit-model runs of the same decks, which stop at 750 us (tt, drawn core),
2.04 ms (slow) and 250 us (fast).

## 4 Commands

Everything that CI runs (build, tests and sign-off) runs with:

    bash .ci/run

The test command is `make test` (the Python tests). One bench at one corner runs with
`make sim BENCH=vco_step CORNER=slow`. Runs outside CI, each recorded in `doc/`:

| Command | What it runs | Record |
|---|---|---|
| `make whole` | vco_fs, vco_recover and chain on the kit's model | "Whole-VCO and whole-channel runs" |
| `make -j3 standin` | the chain on the stand-in model at tt, slow and fast | section 3 above |
| `make standin-iq` | iq on the stand-in model at tt, also run by CI | section 3 above |
| `make layout`, `make layout-png` | the drawn core's GDS and its picture | section 2 above |
| `make crossings` | each block's shortest bench at the crossings of the ranges | "Corner crossings" |
| `make dark-mc` | dark_level with 60 mismatch samples a corner, and the dark rate from them | datasheet, section 5.1 |
| `make drv-mc` | drv_balance with 50 mismatch samples at slow and 30 uA, beside the DC current ratio of the same seeds | "Driver runs under mismatch and at the highest rate" |
| `make drv-train` | pulses back to back at the highest rate, residual charge before each Zero | the same document |
| `make seq_tb` | the logic's self-checking Icarus benches | printed counts |
| `make flow` | the logic through the kit's stock OpenROAD flow, as the bench seq_flow does | printed slack and violations |

## 5 Run time

CPU time is ngspice's own analysis time on one thread, or wall time on one core where ngspice printed
none.

| Run | Time |
|---|---|
| chain, 28 ms, stand-in, tt | 5863 s of CPU (about 210 s a simulated ms) |
| chain, 28 ms, stand-in, slow | 8228 s of CPU |
| chain, 28 ms, stand-in, fast | 5909 s of CPU |
| chain, 28 ms, stand-in, tt, drawn core | 5212 s of CPU |
| chain, 28 ms, stand-in, slow and fast, drawn core | 7521 and 5327 s of CPU |
| iq, 3.5 ms, stand-in, tt | 627 s of CPU (662 to 764 s on the drawn core, machine loaded) |
| vco_fs, 33 ms, kit's model, tt and fast, drawn core | about 112 min of wall time each, machine loaded |
| model bench, each corner | 100 to 150 s of wall time (vco_cmp and its down shifters on OUT) |
| drv_balance, each run | about 19 s of wall time at a 200 ns step limit against 58 s at 50 ns (tt, two runs side by side, machine loaded by CI) |
| seq_flow, both logic blocks | about 80 s of wall time on 2 cores |
| vco_fs, 33 ms, kit's model, tt | about 78 min of wall time |
| vco_recover, 25 ms, kit's model, tt | about 60 min of wall time |
| vco_recover, 28 ms, kit's model, gear, drawn core | 84, 113 and 91 min of wall time (tt, slow, fast) |
| vco_dark, 10.5 ms, kit's model, each corner, deck's options before chgtol 1e-13 and xtrtol 14 | 20 to 37 min of wall time |
| vco_dark, 10.5 ms, kit's model, each corner, in the CI run of commit 78e6758 | 12.3, 17.7 and 12.2 min of wall time (tt, slow, fast) |
| vco_dark, the same, in the CI run of commit e17ee48 | 15, 21 and 15 min of wall time (tt, slow, fast) |
| vco_fs, 33 ms, kit's model, slow, drawn core, chgtol 1e-13 and xtrtol 14 | about 54 min of wall time |

The whole `.ci/run` on a clean clone of commit e17ee48 (empty HOME) took 34 min 12 s of wall time on 8
cores with nothing else running, over the aim of 30 minutes. Its sign-off took 1651 s for the specification's
rows, set by vco_dark at slow (21 min), and 370 s for the planted faults, most of it the anodic-unit fault,
which runs drv_balance at every corner and setting. The stand-in iq run beside it gave 13.07 uA. The run of
commit 78e6758 took 21 min 54 s. The run before e17ee48, with drv_balance stepping at 50 ns, took 46 min 17 s
with two ngspice runs beside it, 7,892 s of it the 78 drv_balance runs.

## 6 Tools

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice, OpenVAF (for
the stand-in model), xschem, Yosys, Icarus Verilog, Magic, Netgen, KLayout and the IHP SG13G2 kit under
`PDK_ROOT`. The last line of `signoff run` gives the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending
list.

The logic runs in ngspice as its synthesised gates in XSPICE behind kit port buffers
(`scripts/logic_xspice.py`), not as kit transistors, because the kit's flip-flops stall ngspice. The
bridges follow VDDD: an input is read against half of VDDD plus 50 mV, and an output is a fraction of
VDDD. The cells are xschem schematics in `cells/`; the VCO and the top level are hand-written SPICE in
`spice/`.
