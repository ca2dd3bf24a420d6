# Driver pulse train: slow stops at the seventh anodic onset

## 1 Finding

`drv_train` at slow and 30 uA (`signoff sim signoff/drvsim.toml drv_train --corner slow --at isel=1`) stopped
at 13.23 ms with "Timestep too small" (timestep 6.25e-20 s, node `vddd#branch` named). That is the anodic
onset of the seventh pulse (12.63 ms plus 600 us). The six residuals before the stop were printed and settle
to -0.0193 nC, but signoff voids the run, so the corner has no figure. tt ran to its end with the same deck.

The kit's MOS model has no Newton limiting, and each pulse repeats the edges that `drv_balance` runs once
at every corner, so the train meets the same edge seven times a corner.

## 2 Fix

Two option sets were run at slow on the same deck (`signoff sim signoff/drvsim.toml drv_train --corner slow
--at isel=1`, driver of commit 66388fe, 2026-12-24), each from a copy of the work tree with only the option
line changed:

| Options | Result | Steady-state residual |
|---|---|---|
| reltol 1e-4 (first run) | stopped at 13.23 ms | none |
| reltol 1e-4, method=gear | ran to its end in 21 min of wall time | -0.01941 nC |
| reltol 1e-4, abstol 1e-10 | ran to its end in 22 min of wall time | -0.01945 nC |

The two agree within 0.2 %. The deck keeps the trapezoidal rule and takes abstol 1e-10, the option that
carried the chain past the electrode's edges (the 100 nF capacitor stamps a large conductance at a short
step, so the default 1e-12 A on source currents cannot be met there).
