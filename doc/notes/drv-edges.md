# Driver: current overshoot at each phase onset

## 1 Finding

At 30 uA the electrode current of `drv_balance` peaked at 90.7 uA at the cathodic onset and 66.1 uA at the
anodic onset (tt, read from the bench's own trace with the new edge figures), against a limit of 1.5 times
the setting. Runs of the bench with more nodes saved and a 2 ns step limit showed three causes, all at the
output stage's off state.

1. Sink and source nodes rest at a rail. An off unit has its gate on the mirror line and its drain pulled to
   the rail through its own channel, so it sits in deep triode with its whole channel charge under the gate.
   When the cascode turns on, ELEC charges sink1 and sink2 through that channel's capacitance to the gate
   line (about 5 pF at 30 uA). This drew a spike of about 110 uA for 10 ns from ELEC.
2. The unit leaves triode and gives up about a third of its channel charge to the gate line. IDRV rose from
   0.917 V to 0.993 V within 20 ns and relaxed over several microseconds, and PG moved the same way at the
   anodic onset. With IDRV and PG held by 1 nF in a copy of the netlist, the tail vanished and only the
   spike of cause 1 remained.
3. The cascode gates took their charge from the hold capacitors of the cascode bias. VCN fell from 1.27 V to
   0.93 V at the cathodic onset. At the anodic onset GP1, resting at VDD, was switched onto VCP and pulled it
   to 3.3 V, which turned off the reference cascode M5 and pulled PG down by 0.38 V.

## 2 Fix

The cascode gates no longer take charge from VCN or VCP. GC1 is charged by its own 0.25 uA PMOS source
(M52, gate VCP) through M40 and held at VCN's level by M53, a copy of M9; GP1 is pulled by a 0.25 uA NMOS
source (M54, gate IDRV) through M44 and held by M55, a copy of M7. The gates ramp over about a microsecond,
so sink and source nodes charge slowly (cause 1) and VCN and VCP stay still (cause 3). The clamps M41 and
M45 still pull the gates to the rails at once when a phase ends.

C3 (0.3 pF, IDRV to CATHB) and C4 (0.3 pF, PG to ANODD) take back the charge of cause 2 with the enable edge.
The value was chosen at tt: 0.3 pF brought the cathodic peak at 30 uA from 47.6 to 32.9 uA, and 0.6 pF
turned it into an undershoot. The same capacitor serves both settings, because at 10 uA the twenty ISEL units
stay in triode and stiffen the line.

## 3 Results

`drv_balance` now prints each phase's settled current, its peak in the first 10 us and its charge above
the setting in the first microsecond (`signoff sim signoff/pixel.toml drv_balance --corner X --at isel=0,1`).
The new row `drv_edge` holds the worse peak ratio of both onsets to 1.5.

| Corner | isel | Cathodic peak, uA | Anodic peak, uA | Edge ratio | Imbalance, % |
|---|---|---|---|---|---|
| tt   | 0 | 10.26 | 10.26 | 0.999 | 0.031 |
| tt   | 1 | 32.93 | 33.12 | 1.075 | 0.102 |
| slow | 0 | 10.20 | 10.21 | 0.999 | 0.038 |
| slow | 1 | 32.65 | 33.08 | 1.080 | 0.114 |
| fast | 0 | 10.31 | 10.32 | 0.999 | 0.004 |
| fast | 1 | 33.60 | 33.38 | 1.084 | 0.063 |

The ramp delays each phase's current by about a microsecond, so the charge above the setting in the first
microsecond is now negative, -4 to -30 pC. The imbalance at 30 uA rose from 0.015 % to 0.10 % at tt, because
the anodic ramp is slower than the cathodic one.

The bench limited the step to 50 ns for these runs; it now steps at 200 ns, which at tt gave the imbalance
within 0.0003 % and the edge ratio within 0.001 of 50 ns. The same deck with `method=gear` gave the same peaks, 90.80 and
65.81 uA on the old driver against 90.50 and 66.18 uA with the trapezoidal rule, and 32.94 against 32.93 uA
on the new one. With the step limit, neither method shows ringing: the largest sample-to-sample zigzag in the
10 us after an onset is 0.32 uA with the trapezoidal rule and 0.18 uA with gear on the old driver, 0.77 and
0.69 uA on the new one. The trapezoidal trace reverses direction about 40 times in that window and the gear
trace once, so the zigzag is the integration method's, and the ringing of about 5 uA seen before came from the
trapezoidal rule with the deck's unlimited step.

## 4 Power-up at tt

With this driver, `powerup` at tt stopped with "Timestep too small" at 235.0 us. The cause lies in the zero
shifter, not in the driver, and is described in the note on the driver's power-up stop.

## 5 Ten-unit anodic copy

The anodic copy is now ten NMOS units into ten PMOS diode units, nine of them on only in the anodic phase
(note on the anodic copy). They leave triode at the anodic onset, together with the source units, and raise
IDRV and the copy current for a few microseconds. The anodic peak at 30 uA rose from 1.08 to 1.14 times the
setting, while the cathodic onset no longer shares its edge with anything new. The table gives the figures
from `signoff sim signoff/pixel.toml drv_balance --corner tt,slow,fast --at isel=0,1 --samples 0`.

| Corner | isel | Cathodic peak, uA | Anodic peak, uA | Edge ratio | Imbalance, % |
|---|---|---|---|---|---|
| tt   | 0 | 10.23 | 11.06 | 1.077 | 0.108 |
| tt   | 1 | 31.92 | 35.09 | 1.139 | 0.060 |
| slow | 0 | 10.18 | 11.02 | 1.079 | 0.102 |
| slow | 1 | 31.60 | 34.83 | 1.137 | 0.073 |
| fast | 0 | 10.29 | 11.11 | 1.075 | 0.136 |
| fast | 1 | 32.58 | 35.30 | 1.139 | 0.023 |

Earlier trials with stacks of the unit are kept here for reference. Built as 2 parallel by 5 series, each
800 um2, the systematic imbalance at tt and 30 uA was 2.34 %, and as 5 parallel by 2 series (a 2.5 uA copy)
it was 1.50 %. The stack's top unit alone sees channel-length modulation, so a stack carries less current
than a single unit at the same gate voltage. These were runs of a test netlist, not of the schematic.
