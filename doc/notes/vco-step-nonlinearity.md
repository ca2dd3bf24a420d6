# Integrator step nonlinearity

## 1 What set the 0.32 %

The earlier figure of 0.32 % came from the bench, not from the integrator. In the earlier `vco_step`
the range changed at 1820 us, inside the interval of the last 100 Hz step (read at 1745 and 1845 us).
That change pulled the CS2 switch gates from 0 to -3.3 V and raised RNGB while the summing node was
isolated in P1, and the gate overlap of the CS2 inner-plate switch left its charge on the node. The
step at full scale therefore read about 0.05 mV high.

The earlier cells and bench, rerun with `reltol=1e-5` and a 0.1 us step limit in a scratch copy,
gave the following.

| Earlier cells, earlier bench | nonlinearity | range ratio | full-scale step |
|---|---|---|---|
| range change at 1820 us, as committed | 0.263 % | 2.0075 | 9.930 mV |
| range change moved to 1848 us, after the last 100 Hz read | 0.011 % | 2.0002 | 9.879 mV |

CW joining the summing node in every cycle (finding L2 of the design review) adds an offset and no
nonlinearity. The new core, run with its window switches on P1E and P2E in every cycle, gave
0.014 % and a full-scale step 0.077 mV (0.8 %) lower than with the window switches at rest, which is
CW times the summing node's offset of about 0.1 mV.

## 2 Solver charge error

A 50 fF step on 10 pF needs its charge to about 0.5 fC for 0.5 % of a 10 mV step. ngspice's own charge
error per cycle is of that order at the default tolerances. On the new core at tt the two steps taken
at the same VIN differed by up to 0.1 mV, at no fixed level, and the figure moved with the options.

| Options (new core, tt) | step limit | nonlinearity |
|---|---|---|
| default | 10 us | 0.63 % |
| reltol=1e-4 | 1 us | 0.55 % |
| reltol=1e-4 | 0.1 us | 0.09 % |
| default | 0.1 us | 0.64 % |
| reltol=1e-5 | 0.1 us | 0.011 % |

`vco_step` and `vco_step_cmp` therefore run at `reltol=1e-5` with a 0.1 us step limit, about 15 s of
CPU a run.

## 3 Result

`signoff sim signoff/pixel.toml vco_step --corner C` gives 0.0143 % (tt), 0.0143 % (slow) and
0.0143 % (fast), and range ratios of 1.9971 to 2.0045 over 16 mismatch samples at each corner.
