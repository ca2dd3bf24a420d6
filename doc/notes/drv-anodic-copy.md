# Driver: anodic copy set the imbalance under mismatch

## 1 Finding

The cathodic current is IDRV mirrored by the sink units, and the anodic current is IDRV mirrored by the NMOS
copy, then by the PMOS diode into the source units. The diode M1 cancels between the phases, so the copy (M2)
and the diode (M4) set the imbalance under mismatch. Both were single 80 um2 devices, and 60 DC samples gave a
sigma of about 0.55 %, against 1 % allowed at 3 sigma. The output rows were single devices with m=10 and m=20,
each one mismatch draw, so they did not average either.

## 2 Design

The copy is now ten NMOS units (M2 and M2u[9:1]) into ten PMOS diode units (M4 and M4u[9:1]), each the output
unit's geometry, so the copy runs at 10 uA with the same current per unit as the sources. The diode's cascode
(M5, M5u) and the copy's cascode (M3, M3u) are rows of the output cascode units. Every output row is drawn as
one symbol with an instance list (M10,M10u[9:1] and so on), which the netlister expands into one kit device
per unit, so every unit takes its own mismatch draw. The first unit of each row keeps the old name, so benches
that probe M10 to M17 still find them.

A 10 uA copy is too much for the quiescent budget, so nine copy units conduct only in the anodic phase. Their
cascode gate GN is charged at 0.25 uA by M56 through M57 (gate ANODB) and held at VCN's level by M58, a copy
of M9, as GC1 is. M59 clears GN outside the phase, so M2u rest in triode with their drains at VSS, and every
node keeps a DC path. M2 and M3 stay on, so PG rests at a tenth of a unit's current and the source rows
stay biased between phases.

ZERO was considered as the enable. It is low at rest and high only during the zero phase and under reset,
so it would have held the copy at 10 uA between pulses. An enable during both phases (CATHB or ANODB) was
also run at tt. GN then drooped in the 100 us gap, the anodic onset was no better (peak 1.134 against 1.139
times the setting at 30 uA), and the cathodic peak rose from 1.036 to 1.144 times the setting, because the
copy units left triode on the cathodic edge.

The table lists the added gate area.

| Devices | Unit, um2 | Units added | Area added, um2 |
|---|---|---|---|
| M2u, copy | 80 | 9 | 720 |
| M4u, diode | 80 | 9 | 720 |
| M3u, M5u, cascodes | 2 and 4 | 9 each | 54 |
| M56, M58, ramp source and hold | 40 and 20 | 1 each | 60 |

## 3 Results

The table gives the nominal imbalance, and the sample sigma and worst of 12 mismatch samples at each corner
and setting (`signoff sim signoff/pixel.toml drv_balance --corner tt,slow,fast --at isel=0,1 --samples 12`).
The single pair gave a sample sigma of about 0.5 % and a worst of 1.37 to 1.42 % at 30 uA.

| Corner | isel | Imbalance, % | Sample sigma, signed, % | Worst of 12, % | Edge ratio |
|---|---|---|---|---|---|
| tt   | 0 | 0.108 | 0.205 | 0.466 | 1.077 |
| tt   | 1 | 0.060 | 0.140 | 0.257 | 1.139 |
| slow | 0 | 0.102 | 0.211 | 0.470 | 1.079 |
| slow | 1 | 0.073 | 0.144 | 0.276 | 1.137 |
| fast | 0 | 0.136 | 0.193 | 0.476 | 1.075 |
| fast | 1 | 0.023 | 0.132 | 0.248 | 1.139 |

The worst 3 sigma about the mean is about 0.7 %, at 10 uA, where only ten units average in each row. The
crossing corners gave at most 0.172 % imbalance (ff_wcs, 10 uA) and an edge ratio of at most 1.138
(ff_hot_low, 30 uA). The anodic onset now carries the copy's own turn-on, so its peak at 30 uA is about 1.14
times the setting (note on the driver's edges). The quiescent current is unchanged, and the anodic phase draws
9.25 uA more from VDD.
