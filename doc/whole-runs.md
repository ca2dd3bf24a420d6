# Whole-VCO and whole-channel runs

These benches run the whole VCO (its logic as XSPICE gates behind kit port buffers, 13 up shifters, the
down shifters, vco_core and vco_cmp) or the whole channel on the kit's MOS model. They cost 90 to 200 s of
CPU a simulated millisecond, so they run outside CI from `whole/whole.toml` (`make whole`), and their rows
stay in `signoff/pending`. vco_dark, the shortest, now runs in CI with looser step control (section 1). Each figure below names the command, the commit or work tree and the date of its
run. All are schematic figures at the corners of the specification. Runs on the stand-in model (the kit's
PSP 103 with Newton voltage limiting, `make own`, `make standin`) are marked as stand-in figures.

The work tree of 2026-12-23 is commit 742ac89 with the changes that the commit after it carries: HI and LO
held low in P1E, the logic's bridges following VDDD, and abstol 1e-10 in the chain and iq decks.

## 1 Dark start-up (vco_dark, row dark_start)

The hold capacitor is empty, so the buffer gives about 1.15 V of signal, and the VCO must stay cleared
until the first sample after reset ends at 10.02 ms. A figure of 0 means no event came before then.

| Corner | early | Highest EVT before the sample | Highest OUT before the sample | OUT at 10.45 ms |
|---|---|---|---|---|
| tt | 0 | 59 nV | 1.2998 V | 1.3230 V |
| slow | 0 | 2.1 nV | 1.2998 V | 1.3228 V |
| fast | 0 | 2.7 uV | 1.2997 V | 1.3232 V |

`make whole WHOLE_BENCHES=vco_dark WHOLE_CORNERS=tt,slow,fast WHOLE_JOBS=3`, work tree of 2026-12-23, on
the kit's model; each corner took 20 to 37 minutes of wall time on one core. The row is met at every corner.
A run of commit 742ac89 (before HI and LO were held low in P1E) stopped with its step collapsed at
2.40 ms at slow; the same bench on commit 8bfcce0 had given 0 at every corner.

On the drawn core (extracted, capacitance only), `signoff sim whole/whole.toml vco_dark --corner
tt,slow,fast -j 3` from a copy of the work tree of 2026-12-23 that carries the layout, kit's model: tt and
fast gave early = 0, with EVT at most 59 nV and 2.7 uV before the sample ended. Slow stopped with its step
collapsed at 800.2 us, with EVT at 2.1 nV and OUT at 1.2997 V until then, so it has no figure on the drawn
core.

With chgtol 1e-13 and xtrtol 14 in the deck (note "Whole VCO: where the run time goes", sections 6 and 7),
`signoff sim whole/whole.toml vco_dark --corner <corner>` from a copy of the work tree of 2026-12-23 with the
drawn core ran to its end at every corner, in 11.7, 16.7 and 11.5 minutes of wall time (tt, slow, fast) with
up to eight runs on the machine:

| Corner | early | Highest EVT before the sample | Highest OUT before the sample | OUT at 10.45 ms |
|---|---|---|---|---|
| tt | 0 | 59 nV | 1.2997 V | 1.3234 V |
| slow | 0 | 2.1 nV | 1.2997 V | 1.3232 V |
| fast | 0 | 2.7 uV | 1.2996 V | 1.3237 V |

The row is met at every corner on the drawn core. vco_dark has since run in CI with these options, from
signoff/vco.toml, so its row is signed off there and no longer listed.

## 2 Full-scale rate (vco_fs, row fs_100)

`signoff sim signoff/pixel.toml vco_fs --corner tt`, commit 65def26, 2026-12-23, reltol 1e-5: the run
stopped on NaN at 21.5 ms ("Timestep too small", first NaN on VDARK), after its first event at 10.30 ms
and before its third, so f_hz has no value. Across the first event the step was 9.998 mV and the window
-1000.1 mV, which give 99.97 Hz, against 99.99 Hz from vco_step's step and window at tt. OUT peaked at
2.341 V and the summing node stayed within 61 mV of VDARK. An earlier run at reltol 1e-4 stopped at
24.4 ms with the same step and window.

`make whole WHOLE_BENCHES=vco_fs`, work tree of 2026-12-23, kit's model, reltol 1e-5:

| Corner | f_hz | Rate from the run's step and window | Step | Window | Highest OUT | Summing node excursion | Result |
|---|---|---|---|---|---|---|---|
| tt | 100.0 | 100.06 Hz | 10.007 mV | -1000.1 mV | 2.342 V | 79.0 mV | met (80 to 120 Hz) |
| slow | none | | | | | | the step collapsed at 9.20 ms, 0.23 us after a clock edge, before the first event |
| fast | 100.0 | 100.29 Hz | 10.030 mV | -1000.1 mV | 2.491 V | 80.9 mV | met (80 to 120 Hz) |

At tt the first and third events came at 10.30 and 30.30 ms, and at fast at 11.70 and 31.70 ms, so the
mean of two periods is 100.0 Hz at both, within 0.06 % (tt) and 0.29 % (fast) of the rate that the run's
own step and window give, and within 0.01 % and 0.16 % of the 99.99 and 100.16 Hz that vco_step's step and
window give at the same corners in the CI run of commit 9d1c120 (L2 asks for 1 %). Events fall on clock edges, so a period is a whole number of
100 us cycles, here 100. Each run took about 78 minutes of wall time (fast with vco_fs at slow beside it:
`make whole WHOLE_BENCHES=vco_fs WHOLE_CORNERS=slow,fast WHOLE_JOBS=2`).

The same bench on the drawn core (extracted, capacitance only), `signoff sim whole/whole.toml vco_fs
--corner tt,fast -j 2` from a copy of the work tree of 2026-12-23 with the layout key, kit's model, deck
options unchanged:

| Corner | f_hz | Rate from the run's step and window | Step | Window | Highest OUT | Summing node excursion | Result |
|---|---|---|---|---|---|---|---|
| tt | 103.09 | 103.05 Hz | 10.292 mV | -998.7 mV | 2.334 V | 76.4 mV | met (80 to 120 Hz) |
| fast | 103.63 | 103.64 Hz | 10.349 mV | -998.6 mV | 2.486 V | 77.8 mV | met (80 to 120 Hz) |

The rate is 3 % above the schematic's, as the model bench finds: the extracted wiring adds about 3 fF to
CS,on. The mean of two periods is within 0.04 % (tt) and 0.01 % (fast) of the rate from the run's own step
and window, and within 0.13 % and 0.08 % of the model bench's transistor figures (102.96 and 103.55 Hz).
Each run took about 112 minutes of wall time on a loaded machine.

At slow, three recorded attempts on the kit's model stopped before the third event (note "Whole VCO at
slow: the step collapses in vco_fs and vco_recover"): at 9.20 ms with the deck's options, at 20.80 ms with
abstol 1e-10, and at 21.70 ms with abstol 1e-10 and gear. The stand-in model ran the deck with abstol
1e-10 to its end at slow and gave 100.0 Hz on the schematic core (stand-in figure), with OUT at most
2.188 V and the summing node within 75.3 mV of VDARK.

A fourth attempt at slow, on the drawn core, added chgtol 1e-13 and xtrtol 14 to the deck's options (note
"Whole VCO: where the run time goes", sections 6 and 7): `signoff sim whole/whole.toml vco_fs --corner
slow` from a copy of the work tree of 2026-12-23, kit's model. It ran to its end in 54 minutes of wall time:

| Corner | f_hz | Rate from the run's step and window | Step | Window | Highest OUT | Summing node excursion | Result |
|---|---|---|---|---|---|---|---|
| slow | 102.56 | 102.53 Hz | 10.241 mV | -998.9 mV | 2.191 V | 73.6 mV | met (80 to 120 Hz) |

The events came at 8.60 and 28.10 ms, and the mean of two periods is within 0.03 % of the rate from the
run's own step and window and within 0.15 % of the model bench's transistor figure at slow (102.41 Hz, CI
run of commit 971a6ac). The same options stopped this deck at tt at 1.60 ms, so fs_100 is now met at every
corner on the kit's model outside CI, but no one option set carries the deck through all three corners,
and the row stays listed with a 'tool:' reason.

## 3 Recovery from a negative signal (vco_recover, row vco_recover)

`make whole WHOLE_BENCHES=vco_recover WHOLE_CORNERS=tt`, work tree of 2026-12-23, kit's model: 0.3 V of
negative signal walked OUT down to 1.0019 V, just above VLO, and 5 mV of negative signal held it there until
12 ms; full scale then brought the first event at 24.90 ms, 12.90 ms later, against 20 ms. The run took
about 60 minutes of wall time. `make whole WHOLE_BENCHES=vco_recover WHOLE_CORNERS=slow,fast WHOLE_JOBS=2`
then stopped at slow with its step collapsed at 500.2 us, 0.2 us after a clock edge, so slow has no figure.
At fast, in the same run, 0.3 V of negative signal walked OUT down to 1.0004 V, and the first event came at
26.30 ms, 14.30 ms after full scale started, against 20 ms; the fast run took about 70 minutes of wall
time. A rerun at slow with abstol 1e-10 in the deck (schematic core) ran to its end: 0.3 V of negative signal
walked OUT down to 1.0028 V, and the first event came 11.50 ms after full scale started, against 20 ms.
The same option then stopped the bench at tt, at 1.90 ms on the schematic core and at 200 us on the drawn
core, and at fast at 300 us on the drawn core, so the committed deck keeps its options and the slow
figure is recorded as the note's attempt 2.

On the drawn core (extracted, capacitance only), `signoff sim whole/whole.toml vco_recover --corner tt`
and `--corner fast` from copies of the work tree of 2026-12-23 that carry the layout, kit's model, with the
deck's own options: at tt OUT walked down to 0.9920 V and the first event came 12.60 ms after full scale
started; at fast OUT reached 0.9887 V and the first event came 14.00 ms after, both against 20 ms.

At slow on the drawn core, `signoff sim whole/whole.toml vco_recover --corner slow` from copies of the work
tree of 2026-12-23 with only the option line changed, kit's model:

| Options beyond reltol 1e-5 and xtrtol 7 | Result at slow |
|---|---|
| none (the deck's) | stops at 5.40 ms |
| abstol 1e-10 | stops at 2.70 ms |
| chgtol 1e-13, xtrtol 14 in place of 7 | stops at 7.10 ms |
| method gear | runs to its end: OUT walked down to 0.9943 V, first event 11.30 ms after full scale, against 20 ms (1 h 53 min of wall time) |

The stand-in model with the deck's own options (`make own BENCH=vco_recover CORNER=slow`, same day, drawn
core) gave the same 11.30 ms and 0.9943 V (stand-in figures). chgtol 1e-13 with xtrtol 14 stopped the deck
at tt at 1.00 ms and at fast at 1.55 ms.

Gear was then run at tt and fast the same way on the drawn core. Both ran to their ends with the figures of
the trapezoidal runs: OUT down to 0.9920 V and the first event 12.60 ms after full scale at tt (84 minutes of
wall time), OUT down to 0.9887 V and 14.00 ms at fast. The committed deck now uses gear, so `make whole`
runs vco_recover with one option set at every corner: 12.60, 11.30 and 14.00 ms (tt, slow, fast) against
20 ms. The deck with gear has not been run through `make whole` itself; the three runs were `signoff sim`
of copies of the work tree that differ from it only in the deck's comments.

## 4 Whole channel (chain, rows main_tt and main_all) and quiescent current (iq)

The note "Whole channel: the time step collapses at edges" holds the 0.5 ms and 1 ms slices that led to
the present decks. The full 28 ms deck was then run at each corner.

On the kit's model, `signoff sim whole/whole.toml chain --corner C`, work tree of 2026-12-23, abstol 1e-10,
each run stopped with its step collapsed (no chain figure):

| Corner | Stop | At |
|---|---|---|
| tt | 550.2 us | 0.2 us after a rising clock edge; VDARK named |
| slow | 2.0407 ms | SMP's fall at the end of the frame's sample; no node named |
| fast | 250.2 us | 0.2 us after a rising clock edge, up-shifter latches switching; no node named |

Stand-in figures: the same deck on the stand-in model, run with ngspice on the deck that `make own BENCH=chain
CORNER=C` assembles (the target `make standin` runs all three), work tree of 2026-12-23:

| Corner | Held signal | Rate | Rate expected | Rate error | Cathodic, gap, anodic, Zero (us) | Width error | main figure | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 0.918 V | 91.74 Hz | 91.79 Hz | 0.043 % | 499.87, 100.13, 499.87, 999.86 | 0.130 % | 0.130 % (at most 20) | 5863 s |
| slow | 0.917 V | 91.74 Hz | 91.75 Hz | 0.004 % | 499.84, 100.16, 499.84, 999.83 | 0.158 % | 0.158 % (at most 20) | 8228 s |
| fast | 0.914 V | 91.74 Hz | 91.42 Hz | 0.327 % | 499.89, 100.11, 499.89, 999.88 | 0.113 % | 0.327 % (at most 20) | 5909 s |

The rate counts whole clock cycles, 109 of 100 us between the two events, so 91.74 Hz is the nearest rate
to the held signal's 91.8 Hz. The iq deck on the kit's model stopped at 11.0 us, also with abstol 1e-10; on
the stand-in it gave 12.35 uA at tt (12.34 uA from VDD, 7.5 nA from VDDD, where only the logic's port buffers
draw, since its gates are XSPICE), against 16 uA, in 627 s of CPU for 3.5 ms.

### 4.1 On the drawn core

With the layout key in the configuration, `make own BENCH=chain CORNER=tt` (from a copy of the work tree of
2026-12-23 that carries the layout) first ran the deck on the kit's model, which stopped with its step
collapsed at 750.2 us, and then on the stand-in, which ran all 28 ms: 0.918 V held, 95.24 Hz (105 clock
cycles between the events) against the 91.77 Hz that 100 Hz per volt gives, a rate error of 3.47 %, phases
of 499.87, 100.13, 499.87 and 999.86 us, so a main figure of 3.47 % against 20 % (stand-in figure), in
5212 s of CPU. The drawn core's CS,on is about 3 % above 100 fF, which accounts for the rate error.

`make -j2 standin STANDIN_CORNERS="slow fast"` on a clone of commit 44ca141 (2026-12-23, drawn core) then
ran slow and fast the same way. The kit's model stopped with its step collapsed at 450.3 us (slow, VDARK
named) and 3.10 ms (fast, no node named), and the stand-in ran both to their ends (stand-in figures):

| Corner | Held signal | Rate | Rate expected | Rate error | Cathodic, gap, anodic, Zero (us) | Width error | main figure | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 0.918 V | 95.24 Hz | 91.77 Hz | 3.47 % | 499.87, 100.13, 499.87, 999.86 | 0.130 % | 3.47 % (at most 20) | 5212 s |
| slow | 0.918 V | 93.46 Hz | 91.76 Hz | 1.69 % | 499.84, 100.16, 499.84, 999.83 | 0.158 % | 1.69 % (at most 20) | 7521 s |
| fast | 0.914 V | 94.34 Hz | 91.41 Hz | 2.93 % | 499.89, 100.11, 499.89, 999.88 | 0.113 % | 2.93 % (at most 20) | 5327 s |

A rate error is a percentage of the 100 Hz full scale. The rate counts whole clock cycles between the two
events (105, 107 and 106), so part of each rate error is that rounding and the rest the drawn core's higher
CS,on.

In the CI run named in the README, the iq deck on the kit's model stopped at 450.2 us with the drawn core,
and `make standin-iq` gave 12.35 uA at tt on the stand-in, in 764 s of CPU (662 s in the run of a849a37).
