# Run time of the whole VCO

## 1 Measurements

vco_core and vco_cmp on bench phases (`vco_step_cmp`, 3.4 ms) take about 20 s of CPU at `reltol=1e-5`
with a 0.1 us step limit. The whole VCO (logic as XSPICE behind kit port buffers, 13 up shifters, 4 down
shifters, vco_core, vco_cmp) takes far longer. Scratch runs of the `vco_fs` deck at tt, CPU per
simulated millisecond:

| Options | step limit | CPU per ms | Note |
|---|---|---|---|
| reltol=1e-5 | 0.1 us | 250 s | |
| reltol=1e-5 | 1 us | 245 s | |
| default | 0.1 us | - | stops at 0.15 ms, Timestep too small |
| reltol=1e-5 xtrtol=7 | 1 us | 125 to 156 s | `vco_dark` runs past 1.55 ms |
| reltol=1e-4 xtrtol=7 | 1 us | 91 s | `vco_dark` stopped at 1.55 ms at tt |
| xtrtol=7 | 1 us | - | stops at 0.70 ms on node NB |

## 2 Cause

ngspice cuts trtol to 1 when XSPICE devices are present ("Reducing trtol to 1 for xspice 'A' devices");
`.option xtrtol=7` restores the default for them. Even then every clock edge costs 400 to 800 time
points: about half within 30 ns of the edge (the logic's 1 ns outputs through kit buffers, then the
shifter latches), and the rest over the next 5 us (the shifters' slow turn-on and the switches). Each
Newton iteration evaluates about 280 PSP devices and costs 1.5 to 2.7 ms, against about 40 devices in
vco_core alone. At 91 s a millisecond the 33 ms of `vco_fs` takes about 50 minutes, against the 5
minutes that the architecture allows.

## 3 Runs of the whole VCO at tt

`signoff sim signoff/pixel.toml vco_fs --corner tt` at `reltol=1e-4 xtrtol=7` stopped with "Timestep
too small" at 24.4 ms after 35 min of CPU, before its third event, so `f_hz` has no value. The
figures it took before the stop:

| Figure | Value |
|---|---|
| first event | 10.300 ms |
| step before the first window | 9.998 mV |
| window (WDN) | -1000.1 mV |
| rate from that step and window | 99.97 Hz |
| highest OUT | 2.341 V (VDD 3.3 V) |
| summing node's largest excursion from VDARK | 60.7 mV |

`vco_step` at tt gives a full-scale step of 10.013 mV and a window of -1001.4 mV, 99.99 Hz.

`signoff sim signoff/pixel.toml vco_dark --corner tt` at `reltol=1e-5 xtrtol=7` ran all 10.5 ms in
25.6 min of CPU. EVT stayed at 59 nV until the first sample ended and OUT at 1.300 V, so no event came
early, but the run gave no figure: its last measure was placed at the final time point and failed.
The measure is now at 10.45 ms; the deck has not been run since. `vco_recover` has not been run.
