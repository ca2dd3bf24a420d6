# Driver pulse train: slow stops at the seventh anodic onset

## 1 Finding

`drv_train` at slow and 30 uA (`signoff sim signoff/drvsim.toml drv_train --corner slow --at isel=1`) stopped
at 13.23 ms with "Timestep too small" (timestep 6.25e-20 s, node `vddd#branch` named). That is the anodic
onset of the seventh pulse (12.63 ms plus 600 us). The six residuals before the stop were printed and settle
to -0.0193 nC, but signoff voids the run, so the corner has no figure. tt ran to its end with the same deck.

The kit's MOS model has no Newton limiting, and each pulse repeats the edges that `drv_balance` runs once
at every corner, so the train meets the same edge seven times a corner.

## 2 Open

No option set has been tried yet. The candidate is `method=gear`, which gave the same onset peaks as the
trapezoidal rule in `drv_balance` (note "Driver: current overshoot at each phase onset", section 3) and runs
`powerup` at tt to its end.
