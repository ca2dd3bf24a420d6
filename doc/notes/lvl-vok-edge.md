# Up shifters at VOK's rise in the whole channel

## 1 Finding

The whole-channel deck (`chain`, run for 0.5 ms at tt) stopped with "Timestep too small" at 11.0 us, the
end of VDDD's ramp, where VOK rises. VOK rises from 0 V to VDD within about 6 ns. In every `lvlup` and
`lvlupl` the output gate's pull-up is two long PMOS devices in series (M9 on VOKB, M10 on QB or X, each
0.5 um by 40 um). While QB is high both are off, and the node between them (ypull) floats. When VOKB falls,
M9's channel forms at once and takes its charge from ypull, which fell to -27.7 V at 11.001 us. The deck
survived this once with a 1 ns print step, so the stop depends on the step history.

## 2 Halving

Each run below is the tt deck with `.tran 1u 0.5m 0 1u`, changed only as stated.

| Run | Change | Stop |
|---|---|---|
| 1 | none | 11.0 us, vmid#branch |
| 2 | print step 1 ns, stop at 12 us | none up to 12 us, ypull at -27.7 V |
| 3 | the 13 VCO shifters held clamped (VOK input tied to VSS) | 10.999 us, in the CATH shifter |
| 4 | the 3 driver shifters held clamped | 52.2 us, at a HI edge |
| 5 | form A below | 11.56 us, at a HI edge |
| 6 | form A, 2 fF on each logic input net | 50.013 us, at a P1 latch flip |

Runs 3 and 4 tie the stop at VOK's rise to the `lvlup` cells, either the driver's or the VCO's.

## 3 Forms tried

Form A takes VOK out of the output gate. M15 (4 um, gate VOK) in series with M5 and M16 (1 um, Q to VSS,
gate VOKB) hold the latch in its clamp state while VOK is low, so VOK's rise does no more than a change of
A would. M9 is removed and M10 is one device of 0.5 um by 80 um from VDD. ypull is gone, but Y, Q and QB are
still kicked by up to 0.5 V at each flip.

Form B adds to form A a short pull-up with a large output capacitor, because a long device's kick grows
with the square of its length when the turn-on time is kept. The pull-up is 0.5 um by 20 um. C1 is
10 um by 10 um in the early cells and 11.5 um by 11.5 um in the late ones. A 7 um by 7 um MIM capacitor is
placed on Q, and another on QB of the late cells. The late delay PMOS is 0.5 um by 12 um into a
10 um by 10 um C2. The clamp-high cells get the same sizes and keep their output gate. A cell bench at tt with a 0.1 ns step limit (each variant
loaded as in the note on kicked up shifter nodes, A from a kit buffer, VOK rising in 6 ns) gave the
worst excursions below, in mV.

| Node | Present cells | Form B |
|---|---|---|
| `lvlup` Y | -324 / +203 | -102 / +67 |
| `lvlupl` Y | -358 / +182 | -53 / +41 |
| `lvluph` Y | -449 / +325 | -115 / +69 |
| `lvluphl` Y | -452 / +274 | -58 / +41 |
| Q or QB | -581 | -173 |
| ypull at VOK's rise | -27 400 | (removed) |
| QE, floating while VOK is low | (none) | -237 |

Form B met its rows on the schematic, from `signoff sim signoff/pixel.toml BENCH --corner C` with the
form's cells in place.

| Corner | lvl_gap least gap (ns) | Pull-down to PMOS ratio | powerup (nC) | reset_in_pulse (nC) |
|---|---|---|---|---|
| tt | 41.8 | 16.2 | 1.72e-5 | 0.0487 |
| slow | 57.3 | 8.0 | 1.99e-5 | 0.0535 |
| fast | 32.5 | 26.0 | 1.52e-5 | 0.0471 |

The ratio was read with M15 in series with the pull-down. A switch now turns on over about 180 ns at tt,
against about 115 ns before.

## 4 Remaining stops

With form B the whole-channel deck passed VOK's rise at every corner and stopped later. The rows for
form C come from the same decks with form C's cells.

| Corner | Stop | Event |
|---|---|---|
| tt | 11.204 us | LO falls through its down shifter and kit buffer into the logic |
| tt, 2 fF on each logic input net | 52.209 us | HI's buffer output crosses the logic's input threshold |
| slow | 100.014 us | P1 and P2 latch flips at CLK's fall |
| fast | 50.014 us | P1 and P2 latch flips at CLK's rise |
| fast, form C | 50.226 us | HI's buffer output crosses the logic's input threshold |
| tt, form C | 400.205 us | 205 ns after CLK's fall, not examined |
| slow, form C | 10.561 us | during VDDD's ramp, before VOK's rise, not examined |

At the tt stops the shifters were quiet (no node beyond 55 mV outside the rails). The logic's input nets
carry nothing but the kit buffer's drains, and the input threshold is a single level at VDDD/2, which may
leave a Newton step at a discontinuity. At the latch flips the worst nodes were within 0.2 V of the rails,
and the input inverter output AB dipped to -0.14 V. The fast edge of A from the kit buffer couples through
M1 and M2 into AB, and M5 turning off releases its channel charge into QB while nothing else holds it.

Form C is form B with overlapping pull-down edges in the latch. It was run in the whole-channel deck only,
not in the cell benches or against the gaps. AB is driven
by an inverter with a 0.5 um by 1 um NMOS, so it falls slowly, and M5 takes a copy of A (AD) from two
inverters, the second also with a 0.5 um by 1 um NMOS. Each pull-down then turns on before the other turns
off. The stop moved from the latch flip to the HI interface, and AB and AD still dipped to -0.19 V.

Form B is now in the cells, because it removes the node that went to -27.7 V and met every row above.
Its series node QE still floats while VOK is low and A is low, so the operating point reaches it only
through gmin. Form C was not kept. The next steps are form C drawn and checked against the gaps, a DC
path for QE, and a load and two separate input thresholds on the logic's input nets.

## 5 DC path for QE

M17 (0.5 um by 0.45 um, gate VOKB) now ties QE to VSS in `lvlup` and `lvlupl` while VOK is low, where M5
and M15 are both off. It is off once VOK is high. With it, `lvl_gap`, `lvl_check` and `powerup` at tt gave
41.8 ns, 146 ns for the rise and 1.72e-5 nC, as before (`signoff sim`, work tree of 2026-12-23).

