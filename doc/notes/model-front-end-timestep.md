# Error model: the front-end bench stopped at the sample edge

## Cause

The first front-end bench ran eight sample-and-hold and buffer channels, one for each signal level, from
one bias cell. At tt it stopped with "Timestep too small" at 20.7 us, as SMP fell, with the trouble
reported on IREF. Eight switch edges at the same instant couple into PB and NB, which every buffer's
mirror gates share, and the kit's model has no Newton limiting. That is the likely cause; it was not
examined further. `sh_droop` runs two channels from one bias cell and has not met it.

## Fix

Each level now has its own bias cell and IREF source, as each pixel channel has. The bench runs through
the frame at tt, slow and fast in about 2 s of CPU.

## Tolerance

At `reltol=1e-4`, the tolerance of `sh_droop`, the pedestals scattered by about 0.1 mV from level to
level (-0.70, -0.72, -0.84, -0.80, -0.66 mV), which is 0.01 % of full scale of false INL. The bench now
runs at `reltol=1e-5`, where the pedestal moves smoothly from -0.73 mV at dark to -0.66 mV at full
scale (tt).
