# Driver runs under mismatch and at the highest rate

The driver's charge balance is held by the rows `imbalance` and `imbalance_mc`, each on one pulse. Two
further figures rest on the same driver and run outside CI from `signoff/drvruns.toml`: the scatter of the
pulse imbalance over 50 mismatch samples beside the DC current ratio of the same seeds, and the charge left on
the electrode when pulses follow each other at the highest rate. All figures are schematic figures on the
kit's model.

## 1 Runs

Every run used the driver of `cells/drv.sch` with md5 e9e3ee7d231c396b87fc8f239f3efcc4 (netlist
`build/netlist/drv.spice` md5 2e7583e6794efffc06c34b6046048b5f), the driver of commit 66388fe with its
ten-unit anodic mirrors. The runs were made on 2026-12-23 from the work tree, before that commit was made,
with the commands in the following table, each with `--out` in a scratch folder.

| Target | Command | Runs |
|---|---|---|
| `make drv-mc` | `make drv-mc DRV_OUT=<folder>` | drv_balance and the first form of drv_ratio, 50 samples, slow, 30 uA |
| | `signoff sim signoff/drvsim.toml drv_ratio --corner slow --at isel=1 --samples 50 -j 1` | drv_ratio in its present form, the same 50 seeds |
| | `python3 -m pixel.drvmc <drv_balance runs> <drv_ratio runs>` | pairs and summary of section 2 |
| `make drv-train` | `signoff sim signoff/drvsim.toml drv_train --corner tt,slow --at isel=1 -j 2`, then `--corner fast` | tt, slow, fast, 30 uA |
| | the target's sample step, by hand, on sample 46 of the drv-mc run | slow, 30 uA, seed 46 |

## 2 Imbalance under mismatch

`drv_balance` gives the signed imbalance of one pulse, positive where the anodic charge is the larger.
`drv_ratio` holds the electrode at VMID and gives the anodic source current over the cathodic sink current,
each phase on alone, as a signed error in percent. Both benches instance the same cells in the same order, so
a seed draws the same mismatch in each. This was checked on samples 1, 2 and 46: after subcircuit expansion
the 203 device lines of the driver (width, length, DELVTO and FACTUO of each of the 195 MOS devices, and the
four capacitors) were identical between the two benches for the same seed, while seeds 1 and 2 differed in 199
of them. The
transient's share of a sample is its pulse imbalance minus its DC ratio error.

The figures of the 50 samples (slow, 30 uA, seeds 1 to 50) are given in the following table.

| Figure | Mean | Sample sigma | Worst |
|---|---|---|---|
| Pulse imbalance, % | -0.048 | 0.185 | -0.420 (sample 46) |
| DC ratio error, % | +0.029 | 0.185 | +0.396 (sample 31) |
| Transient's share, % | -0.078 | 0.0025 | -0.083 (sample 18) |

The transient adds a nearly constant -0.078 % to the DC ratio, and its sample sigma is 0.0025 %, about 75
times below the DC ratio's, so the pulse imbalance scatters as the DC ratio does. Its parts were
taken from `drv_balance`'s own figures of each sample. The charge below the setting in the first microsecond
is -29.6 pC at the anodic onset against -16.9 pC at the cathodic one, because the anodic ramp is the slower
(note "Driver: current overshoot at each phase onset", section 3), which gives -0.083 % with a sigma of
0.0022 %. The settled currents at the electrode voltages of the pulse differ from the ratio at VMID by
+0.005 %. The remainder, which holds the drift within each phase, the gap and the integration, is +0.0003 % with a sigma of 0.003 %.
The edge charges scale with the mismatched ramp currents (sigma 0.24 pC cathodic and 0.52 pC anodic), but
they are too small to add a mismatch-dependent error of their own: the pulse imbalance and the DC ratio have
the same sample sigma, 0.185 %.

The worst pulse imbalance, |-0.420| %, and the mean with three sigma, 0.048 + 3 x 0.185 = 0.60 %, are below
the 1 % that the architecture allows for mismatch at 3 sigma.

`drv_ratio` first solved a DC operating point for each phase, and the anodic one of sample 20 settled with
the bias off (note "Driver DC ratio: second operating point settled with the source off"). The figures
above are from the bench's present form, which reaches each phase by a short transient.

## 3 Residual charge at the highest rate

`drv_train` drives the channel's shifters and driver with pulses back to back at 476 Hz (cathodic 500 us,
gap 100 us, anodic 500 us, Zero 1000 us), eight pulses at 30 uA, and prints the electrode's charge (100 nF
times the capacitor voltage) just before each Zero. Zero lasts about 0.95 of the electrode's time constant,
so part of each residual is carried into the next pulse and the residual settles at about the per-pulse
imbalance charge over 0.63. The residual before the eighth Zero is the steady-state figure, given per corner
in the following table, negative where the cathodic charge is the larger.

| Corner | Before the first Zero, nC | Steady state, nC |
|---|---|---|
| tt | -0.0101 | -0.0158 |
| slow | -0.0122 | -0.0195 |
| fast | -0.0043 | -0.0065 |
| slow, sample 46 | -0.0660 | -0.1079 |

At tt the steady-state residual is 1.57 times the first, as the time constant predicts, and it is about
0.1 % of the phase charge (15.3 nC). The first slow run, with reltol 1e-4 alone, stopped with "Timestep too
small" at the anodic onset of the seventh pulse. With abstol 1e-10 added, which the deck now carries, slow ran
to its end (note "Driver pulse train: slow stops at the seventh anodic onset"). The tt and fast figures of the
table are from the deck with abstol 1e-10 (`signoff sim signoff/drvsim.toml drv_train --corner tt,fast --at
isel=1`, 2026-12-24), and agree with the first runs without it to 0.0001 nC.

Sample 46, the largest pulse imbalance of the 50 (-0.420 %, -64 pC), ran to its end at slow with the deck's
earlier options (reltol 1e-4 alone). Its
steady-state residual is -0.108 nC, 0.7 % of the phase charge. The deck of that run is `drv_balance`'s
assembled deck of seed 46 with the train's circuit in its place, as `make drv-train` builds it, run with
ngspice directly, since `signoff sim` runs samples from the first seed on.
