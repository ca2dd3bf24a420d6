# Driver mismatch runs stopped on the IDRV node

With IDRV fed by an ideal 1 uA bench source straight into the pin, two of the 72 mismatch runs of
`drv_balance` (typical corner, isel = 0, samples 6 and 7) stopped with "Timestep too small" at the start of the
anodic phase, with ngspice naming node `idrv`. The same samples ran to the end once the source had a real
output impedance (1 GOhm and 100 fF).

The bench now takes IDRV from the bias cell, with IREF drawn by 1 uA in parallel with 100 MOhm and 1 pF as the
interface table gives, and all 78 runs of both driver rows complete at every corner.
