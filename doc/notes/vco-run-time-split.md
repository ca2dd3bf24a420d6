# Whole VCO: where the run time goes

## 1 Finding

The whole VCO spends its time at the clock edges. In the assembled `vco_fs` deck at tt, 94 % of the
time points between 0.1 and 1.1 ms fall within 5 us after a CLK edge. That comes to about 880 points an
edge, and 44 % of all points fall within 30 ns after the edge. The largest single burst is about 250
points between 10 and 20 ns after the edge, when CLK crosses the logic's threshold partway through its
20 ns ramp. Nearly one point in three that ngspice tries is rejected.

No single block carries the cost. Removing the nine kit port buffers in front of the up shifters saves
about 50 points an edge (6 % of the points). Cutting the up shifters' output capacitors saves 8 %. The
tolerance options move the counts the most. `chgtol=1e-13` cuts the points by 45 % and `xtrtol=14` saves a
fifth, but `chgtol=1e-12` stopped at 0.2 ms with "Timestep too small". The cheapest run that reached its
end still took 88 s of CPU for 1 ms, about ten times the 9 s a millisecond that the architecture's 5
minutes for the 33 ms of `vco_fs` allow.

## 2 Method

Each run is a scratch copy of the deck that `signoff sim` assembled for `vco_fs` at tt (reltol 1e-5,
xtrtol 7, `tran 0.1u ... 1u`), cut to 1.1 ms, with one change as listed. ngspice 45 ran each copy on one
thread with the kit's OSDI models. The run paused at 0.1 ms for a `rusage` and resumed, so the figures
below cover 0.1 to 1.1 ms only. That span holds 20 CLK edges (10 falling, 10 rising) and SMP's pulse at
100 us. Accepted points were counted from the saved time vector and checked against ngspice's
"Accepted timepoints". Points were binned by their distance from the last edge of CLK's source.

The machine was shared with other simulation jobs, and its load average ran between 0 and 9 during
these runs. The baseline run twice gave the same counts and 162 s and 120 s of CPU, so CPU differences
smaller than about a third are not resolved here. The counts of points and Newton iterations repeat
exactly and are the figures to compare. No run's waveforms were compared against the baseline, so the
accuracy cost of the looser options is not known.

## 3 Runs

| Run | Change | CPU (s) | Accepted | Rejected | Iterations | Within 30 ns | 30 ns to 5 us | Rest | Reached 1.1 ms |
|---|---|---|---|---|---|---|---|---|---|
| base    | as assembled                        | 162.2 | 17675 |  7201 |  88150 |  7696 |  8988 |  992 | yes |
| base2   | as assembled, repeated              | 120.3 | 17675 |  7201 |  88150 |  7696 |  8988 |  992 | yes |
| nobuf   | no port buffers before up shifters  | 126.9 | 16673 |  6504 |  81960 |  6701 |  8980 |  993 | yes |
| noxtr   | xtrtol removed (trtol cut to 1)     | 229.7 | 31848 | 12162 | 141093 | 14384 | 16383 | 1082 | yes |
| xtr14   | xtrtol=14                           | 119.6 | 14139 |  5658 |  74167 |  6071 |  7094 |  975 | yes |
| chg13   | chgtol=1e-13                        |  88.0 |  9655 |  3812 |  56048 |  3782 |  4916 |  958 | yes |
| chg12   | chgtol=1e-12                        |   8.0 |   640 |   238 |  11410 |   226 |   317 |   98 | no, stopped at 0.200 ms |
| gear    | method=gear                         | 182.2 | 23853 |  9792 | 113541 | 10569 | 12262 | 1023 | yes |
| step1u  | print step 1 us                     | 134.5 | 17677 |  7208 |  88172 |  7692 |  8995 |  991 | yes |
| limit01 | step limit 0.1 us                   | 167.9 | 26555 |  7248 | 106221 |  7920 |  9555 | 9081 | yes |
| limit10 | step limit 10 us                    | 137.6 | 16825 |  7327 |  86687 |  7590 |  8988 |  248 | yes |
| ycap5   | up shifters' output caps 5 um square | 117.9 | 16177 |  6713 |  80963 |  7563 |  7623 |  992 | yes |

In `nobuf` the nine `sg13g2_buf_1` instances between the logic's output B sources and its ports p1, p2,
q1, q2, wir, win, wod, wos and clr were deleted, and each B source was moved onto its port. Each up
shifter's input then sees an ideal source with the dac bridge's 1 ns ramp. The input buffers and the
buffer on EVT stayed. In `ycap5` the capacitor on Y in every up shifter (10 um or 11.5 um square in the
design) was cut to 5 um square. The chgtol and method options were given in the control block before
`tran`, and xtrtol on the deck's option line.

Points an edge in the baseline, by distance from the edge:

| From the edge | Falling CLK | Rising CLK |
|---|---|---|
| 0 to 10 ns      |  10 |  10 |
| 10 to 20 ns     | 260 | 247 |
| 20 to 30 ns     | 153 |  90 |
| 30 to 100 ns    | 215 | 163 |
| 100 to 300 ns   | 178 | 156 |
| 300 ns to 1 us  | 120 |  28 |
| 1 to 5 us       |   7 |  33 |
| 5 to 50 us      |  46 |  54 |

A further run of the baseline to 200 us saved every node, and the nodes with the largest curvature were
read in each window after the edges at 100 and 150 us. From 10 to 20 ns they were the CLK input buffer,
the output buffers and the up shifters' input stages and latches (AB, QB, QE). From 20 to 100 ns they
were the early up shifters' outputs (P1E, P2E, Q1E, Q2E) and the comparator's output stages (HX, LX,
HI, LO). From 100 to 300 ns vco_core's switch nodes and the comparator's inputs led, and from 300 ns to
1 us the slow outputs P2, Q2, P1 and Q1 of the up shifters and the comparator's HB and OH2.

## 4 What the runs show

- The cost scales with the number of clock edges and hardly with the quiet time between them. A 10 us
  step limit removes 750 of the 992 points between edges and saves 2 % of the iterations.
- The print step makes no difference, since ngspice does not interpolate here.
- The port buffers cost about 50 points an edge, all in the first 30 ns.
- Smaller output capacitors on the up shifters move the slow P2 and Q2 ramps earlier. Their points
  between 300 ns and 1 us drop from 120 to 23 at falling edges, but the points between 100 and 300 ns
  rise, and the net saving is 8 %.
- Gear integration takes a third more points than the default trapezoidal rule.
- The charge tolerance matters more than any circuit change measured. Raising it from the default
  1e-14 C to 1e-13 C cuts the points by 45 %, which suggests that the step is set by the charge error
  of small nodes. At 1e-12 C the run failed, so the margin is small.

## 5 What it suggests for the circuit

No circuit change that was measured brings the whole VCO near its run-time budget. The burst at each
edge comes from many small nodes switching within 1 us of each other across the logic, 13 up shifters,
the comparator and vco_core, and no one of them holds more than a few percent of the points. Dropping
the port buffers and shrinking the shifters' output capacitors together might save about 14 %, which
was not run as a pair. A change of the time-step options (xtrtol 14 or chgtol 1e-13) would need its
accuracy checked against the baseline before any bench used it. Reaching about 9 s a millisecond would
take a cheaper model of the switching parts, or fewer nodes switching at each edge, and neither was run
here.

## 6 Option runs with the step checked

The charge tolerance and xtrtol were then run again, each with OUT and the summing node written over the
whole run, and OUT was read 1 us before each of the 20 CLK edges from 100 us to 1.1 ms. The integrator's
step per cycle (10.121 mV at full-scale light, with 0.172 mV of window ramp in the other half-cycle) was
compared with a new baseline run of the assembled deck, which gave the same counts as `base` above. Same
method as section 2, run on 2026-12-23 with the machine's load between 2 and 6.

| Run | Change | CPU (s) | Accepted | Rejected | Iterations | Largest step change (uV) | Summing node's largest excursion (mV) | Reached 1.1 ms |
|---|---|---|---|---|---|---|---|---|
| base3     | as assembled                          | 122.9 | 17675 | 7201 | 88150 | -    | 76.68 | yes |
| c13       | chgtol=1e-13                          |  77.3 |  9655 | 3812 | 56048 | 0.69 | 76.72 | yes |
| c13x14    | chgtol=1e-13, xtrtol=14               |  66.2 |  7570 | 2999 | 46513 | 0.61 | 76.65 | yes |
| c13x14i40 | c13x14 with itl4=40                   |  65.7 |  7570 | 2999 | 46513 | 0.61 | 76.65 | yes |
| c13x28    | chgtol=1e-13, xtrtol=28               |  52.4 |  6003 | 2192 | 38910 | 1.65 | 76.71 | yes |
| c3x14     | chgtol=3e-13, xtrtol=14               |  49.5 |  5507 | 1898 | 36393 | 3.65 | 76.81 | yes |
| c13x14r3  | c13x14 with reltol=3e-5               |   -   |   -   |   -  |   -   | -    | -     | no, stopped at 0.200 ms |

- chgtol 1e-13 with xtrtol 14 takes 43 % of the baseline's time points and 54 % of its CPU, and moves
  the step per cycle by at most 0.61 uV, 0.006 % of the 10.1 mV step. That is well below the 0.5 % of
  step nonlinearity that the specification allows and the 0.14 % by which the model and the transistors
  agree.
- Looser settings cost accuracy faster than they save time: xtrtol 28 moves the step by 1.65 uV and
  chgtol 3e-13 by 3.65 uV. reltol 3e-5 stopped at 0.2 ms, as reltol 1e-4 had stopped vco_fs and
  vco_dark before.
- itl4 changes nothing, so the rejected points are rejected for truncation error, not for Newton
  iterations that failed to converge.
- Nearly all of the CPU is device evaluation: in c13x14, 61 of the 72 s went to loading the matrix,
  6.4 s to factoring and 2.5 s to solving it. A faster sparse solver would not change the picture.

chgtol 1e-13 with xtrtol 14 still costs about 65 s of CPU a millisecond, seven times the 9 s that the
architecture's budget for vco_fs allows, so vco_runtime stays open.

## 7 The options on the whole benches

The whole-VCO and whole-channel decks were then run with chgtol 1e-13 and xtrtol 14 added to their own
options, on the kit's model, each through `signoff sim` from a copy of the work tree of 2026-12-23 with the
drawn core:

| Deck | tt | slow | fast |
|---|---|---|---|
| vco_dark | runs to its end, early = 0 (11.7 min of wall time) | runs to its end, early = 0 (16.7 min) | runs to its end, early = 0 (11.5 min) |
| vco_fs | stops at 1.60 ms | see the document on whole-VCO runs | |
| vco_recover | stops at 1.00 ms | stops at 7.10 ms | stops at 1.55 ms |
| chain (with abstol 1e-10) | stops at 0.90 us, in the supply ramp | | |
| iq (with abstol 1e-10) | stops at 2.35 us, in the supply ramp | | |

With the decks' own options vco_fs and vco_recover run to their ends at tt and fast, and vco_dark had
stopped at slow on the drawn core (800 us). So the options are kept in vco_dark alone, which then runs
in CI at every corner, and the other decks keep theirs. vco_dark holds the integrator cleared for its
first 10 ms, so its edges move fewer nodes than those of the running VCO; that is the likely reason that
the looser step control holds there and not in the others, but it was not tested further.
