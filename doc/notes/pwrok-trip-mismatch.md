# Power-good trip point under mismatch

## 1 Trip point

pwrok raises VOK once its hv NMOS (M2, 0.5 by 4 um, gate on VDDD) sinks more than the PB unit M1
sources. The bench `pwrok_trip` ramps VDDD from 0 to 1.32 V in 10 ms with VDD and the real bias up, loads
VOK with 160 fF for the clamps of sixteen shifters and their wire, and reads VDDD where VOK crosses half of
VDD. A ramp ten times slower moved the reading by 0.16 mV at slow. The row `pwrok_trip` (`signoff/supply.toml`)
holds the mean and 3 sigma of 12 samples between 0.75 and 1.08 V at every corner.

`signoff sim` of the row at each corner, work tree of 2026-12-23, cells as committed:

| Corner | Without mismatch | Mean of 12 | Sample sigma | Least, greatest sample | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|---|
| tt | 0.892 V | 0.895 V | 25.4 mV | 0.846, 0.933 V | 0.819 V | 0.971 V |
| slow | 0.946 V | 0.949 V | 25.9 mV | 0.898, 0.987 V | 0.871 V | 1.026 V |
| fast | 0.829 V | 0.832 V | 24.9 mV | 0.784, 0.869 V | 0.757 V | 0.906 V |

The sample sigma is the one that the row's 3 sigma uses; `signoff sim` prints the population form
(24.8, 25.3 and 24.3 mV). The row is met. Its narrowest margins are 54 mV below 1.08 V at slow and
7 mV above 0.75 V at fast.

## 2 Where the sigma comes from

Scratch runs of the same 12 seeds at slow, each with one group of devices enlarged:

| Change | Sample sigma | Mean |
|---|---|---|
| none | 25.9 mV | 0.949 V |
| M2 four times the area (1 by 8 um) | 26.6 mV | 0.969 V |
| M2 sixteen times the area (2 by 16 um) | 26.1 mV | 0.960 V |
| M1 four times the area (2 by 4 um) | 24.5 mV | 0.931 V |
| every device of bias sixteen times the area | 9.6 mV | 0.969 V |

The PB current carries the sigma: bias makes PB from IREF through three small mirrors (PMOS 1 by 2 um,
NMOS 0.5 by 2 um diode and copy, PMOS 1 by 2 um diode), and M2, in strong inversion, turns a relative
error of that current into a large error of its gate voltage. M2's own threshold adds little.

## 3 Lower trip point, not kept

M2 at 1 by 4 um lowers the trip point by 84 to 100 mV and the sigma to about 20 mV (slow: mean 0.864 V,
3 sigma 0.804 to 0.924 V; fast: 0.675 to 0.788 V). With it `powerup` stopped at tt and at fast with
"Timestep too small" at 233 us, node zl (the ZERO shifter's input), where VOK now rose at about 0.8 V of
VDDD during the VDDD ramp. The stop was not examined further. The same deck with the committed M2 runs to
its end at tt (1.72e-5 nC, VOK at 0.913 V of VDDD). The committed cell meets the row, so M2 stays at 0.5
by 4 um.

## 4 Least trip point

An up shifter follows its input only above a VDDD that depends on the corner; below it the clamp alone
holds the VDD domain. On the same 10 ms ramp, with VOK high and each latch started the wrong way, lvlup and
lvluph followed A from 0.65 V (tt), 0.74 V (slow) and 0.53 V (fast). The row's least trip point, 0.75 V at
every corner, lies above all three.
