# kakapo-pixel

kakapo-pixel is IHP SG13G2 IP for an epiretinal prosthesis: one stimulating pixel channel. A photodiode's
integrated charge is sampled and held, a switched-capacitor VCO turns the held signal into an event rate
that follows brightness linearly up to 100 Hz (two ranges, about 50 and 100 Hz, selected by a second equal
sampling capacitor), and a SystemVerilog sequencer makes each event a charge-balanced biphasic pulse of
10 or 30 uA into 10 kOhm and 100 nF.

```
 IPH + CPD                 VDARK                                            IREF 1 uA
    |                        |                                                  |
  [pix]-OUT->[sh]-HOLD->[buf]-VIN->[vco_core]-OUT->[vco_cmp]-HI,LO->[vco_ctl]-EVTH->[lvldn]-EVT->[seq]
 [rstref]   [bias] NB, PB, IDRV   [pwrok] VOK   [lvlup] x5   [drv]-ELEC-> 10 kOhm + 100 nF -> VMID
```

## 1 Results

The table below is signoff's specification table from `signoff run signoff/pixel.toml`, run by
`.ci/run` on a clean clone of commit d0643de on 2026-12-22. Every figure comes from the schematic, with
estimated wire loads. The rows that ask for the extracted VCO core are judged on its schematic until the
core is drawn.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole channel at typical, 100 Hz range, light for about 0.9 V: worst of pulse-rate error (% of 100 Hz full scale, against the held signal) and phase-width error (% of 500/100/500/1000 us) | at most 20 |  | % |  |  |  | not measured |
| Whole channel at every corner: the same figure as main_tt | at most 20 |  | % |  |  |  | not measured |
| Start-up: \|charge into the electrode\| from a supply ramp (vdd first, vddd late, 30 uA selected) through reset, before any VCO event | at most 0.15 | 4.9854e-05 | nC | fast | 2.8475e-05 | 4.9854e-05 | met on the schematic |
| Full-scale frequency, 100 Hz range, 1.0 V signal, mean of two periods (extracted VCO core) | at least 80, at most 120 |  | Hz |  |  |  | not measured |
| Integrator step charge, 100 Hz range over 50 Hz range, under mismatch (extracted VCO core) | at least 1.94, at most 2.06 | 2.0115 |  | tt sample 12 | 2.0038 | 2.0115 | met on the schematic |
| Integrator step nonlinearity over 0.1 to 1.0 V, % of full-scale step, worse of both ranges (extracted VCO core) | at most 0.5 | 0.32031 | % | fast | 0.21617 | 0.32031 | met on the schematic |
| \|Hold droop\| over 100 ms at 70 C (schematic) | at most 10 | 0.10796 | mV | fast temp=70 | 0.054249 | 0.10796 | met on the schematic |
| Sample-and-hold buffer phase margin, loaded by the VCO input (schematic) | at least 55 | 78.382 | deg | fast | 78.382 | 80.388 | met on the schematic |
| Stability: integrator amplifier phase margin in its transfer-phase feedback (schematic) | at least 55 | 90.906 | deg | fast | 90.906 | 91.221 | met on the schematic |
| \|Charge imbalance\| before Zero at 10 uA (isel=0) and 30 uA (isel=1), every corner (schematic) | at most 3 | 0.031003 | % | slow isel=1 | 0.0023683 | 0.031003 | met on the schematic |
| \|Charge imbalance\| before Zero at 10 and 30 uA under mismatch at every corner (schematic) | at most 3 |  | % |  |  |  | not measured |
| Quiescent current of vdd and vddd, reference branch included, electrode current excluded, from a transient (schematic) | at most 16 |  | uA |  |  |  | not measured |
| Average-rate INL over 0.1 to 1.0 V, 100 Hz range, % of full scale (model) | at most 1 |  | % |  |  |  | not measured |
| Average-rate INL over 0.1 to 1.0 V, 50 Hz range, % of full scale (model) | at most 1 |  | % |  |  |  | not measured |
| \|Model full-scale frequency / transistor full-scale frequency - 1\|, 100 Hz range, same corner | at most 3 |  | % |  |  |  | not measured |
| Stretch: INL at most 0.3 %, 100 Hz range (model) | at most 0.3 |  | % |  |  |  | not measured (stretch) |
| Stretch: INL at most 0.3 %, 50 Hz range (model) | at most 0.3 |  | % |  |  |  | not measured (stretch) |
| Stretch: range below full scale, 50 Hz range, over which the rate stays within 10 % of the linear fit (model) | at least 34 |  | dB |  |  |  | not measured (stretch) |
| Sequencer self-checking bench: mismatches against its reference timing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer outputs that are unknown (x or z) after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst routed setup slack at slow and fast Liberty corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst routed hold slack at slow and fast Liberty corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Detailed-routing violations of the sequencer's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Buffer \|VIN - HOLD\| over HOLD = 0.3 to 1.3 V (schematic) | at most 10 | 0.41038 | mV | fast | 0.18011 | 0.41038 | met on the schematic |
| Worst distance of a comparator decision from its threshold, both comparators (schematic) | at most 20 | 11.99 | mV | fast | 3.9914 | 11.99 | met on the schematic |
| 1 if an event comes before the end of the first sample after reset, with an empty hold capacitor (schematic) | at most 0 |  |  |  |  |  | not measured |
| Time from full-scale light to the first event after a slightly negative signal held OUT near VLO (schematic) | at most 20 |  | ms |  |  |  | not measured |
| \|Electrode charge\| when Zero opens after a 100 us reset at the end of a 30 uA cathodic phase (schematic, sequencer as logic) | at most 0.15 | 0.053487 | nC | slow | 0.047121 | 0.053487 | met on the schematic |

The whole switched-capacitor VCO does not run under sign-off. The kit's MOS model has no Newton voltage
limiting, so ngspice reaches NaN at the VCO's first clock edges and stops with "Timestep too small". A
copy of the model with limiting, built from the kit's source (`models/psp103-limiting.patch`), runs the
VCO, but signoff loads the kit's own model first and can't use it. The chain, the full-scale frequency,
the quiescent current and the VCO's recovery and dark start-up rows therefore have no sign-off figure,
and each stands in `signoff/pending` with its reason. `make own BENCH=vco_fs CORNER=tt` runs the VCO on
the limited model as a stand-in (CI prints it). It reads 95.2 Hz at tt, inside the specification's 80 to
120 Hz, but EVTH powers up high and OUT spikes during the window (`doc/notes/vco-event-glitch.md`). Each VCO cell meets its own bench under sign-off.

## 2 Commands

The main job runs the whole channel at the typical corner and prints the held signal, the rate, each
phase width, the combined error and ngspice's CPU time:

    make sim BENCH=chain CORNER=tt

Everything that CI runs (build, tests and sign-off) runs with:

    bash .ci/run

`make test` runs the Python tests alone.

## 3 Run time

CPU time is ngspice's own analysis time on one thread. No chain run has finished yet, so the chain's
CPU time is not known. The 2 ms slice at slow could not be timed, because it stops at 0.2 ms with the
kit's model. Its parts were timed instead, at tt:

| Run | CPU per simulated ms |
|---|---|
| Channel without the VCO, kit model, first 1 ms | 18 s |
| Whole VCO, limited model, vco_fs (33 ms in 754 s) | 23 s |
| Whole VCO, limited model, trtol 0.1 (33 ms in 2001 s) | 61 s |
| Sequencer as kit transistors, limited model, trtol 0.1 | 111 to 121 s |
| Sequencer as XSPICE logic with kit port buffers, alone | 1.2 s |

Together these put the 28 ms chain near 19 minutes against its budget of 15 at the default trtol, and
near 37 minutes at trtol 0.1, which the kit's latches need.

The whole `.ci/run` on a clean clone of commit d0643de took 37 min 22 s of wall time and 58 min of CPU
on 8 cores, over the 30 minutes CI aims at. Its sign-off took about 6 minutes, and the VCO stand-in at
trtol 0.1 ran beside it for the rest (2001 s of CPU).

## 4 Tools

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice, xschem,
Yosys, Icarus Verilog and the IHP SG13G2 kit under `PDK_ROOT`. The last line of `signoff run` gives the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending
list.

The sequencer runs in the chain and the reset-in-pulse bench as its synthesised logic in XSPICE behind
kit port buffers, not as kit transistors, because the kit's flip-flops stall ngspice
(`doc/notes/seq-kit-flops.md`). The schematics of the VCO cells are written by `scripts/vco_cells.py`
(`make vco_cells`).
