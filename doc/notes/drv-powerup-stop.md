# Driver: power-up deck stops at tt

## 1 Finding

With the driver of the edge fix (output cascode gates ramped from their own 0.25 uA sources), `powerup` at tt
stopped with "Timestep too small" at 234.997 us, ngspice naming node zl. Slow and fast ran, and the driver
before the edge fix ran at tt (1.72e-5 nC). The deck was run again outside signoff with the kit's models
and every node saved, and it stopped at the same time.

## 2 Where it goes bad

The last accepted points put no driver node outside the rails. IDRV, PG, GC1 and ZEROB of all three driver
copies stayed within 0.1 mV, because CATH and ANOD are clamped low and ZERO high until VOK rises. The node
that goes bad is the zero shifter's latch (`lvluph`). In copies r and a its latch flips at 231.3 us, when
VDDD reaches 0.68 V. Q overshoots VDD by 0.23 V (copy a) and 0.19 V (copy r), and from then on Q, QB and AB
change sign at every step, a trapezoidal-rule ringing still 3 mV in amplitude on Q 3 us later. The step
collapses when pwrok's LOW node falls at 235 us. In copy b the zero latch starts high and never flips, and
the deck was run with each copy alone on the new driver (the other two on the old one).

| Driver on copy | Stop |
|---|---|
| r, a and b | 234.997 us, zl |
| r alone | 234.559 us, zl |
| a alone | 234.797 us, cl |
| b alone | none, 1.72e-5 nC |

The same deck with a 2 ns step limit ran through 238 us. Between 234.5 and 236.5 us no node left the rails
by more than 50 mV, and the driver's nodes did not move. The driver therefore does not drive the failure.
It only changes the step sequence that reaches the ringing latch. Reverting either half of the ramped gate
drive (GC1's or GP1's) let the deck run, and so did the driver of the note on the anodic copy.

`lvluph` also has a node without a DC path while VOK is low. ymid, between M9 (gate QB) and M10 (gate VOK),
floats whenever QB is low. It sat at 1.66 V in copy r and 1.69 V in copy a, the two that stop, against
0.05 V in copy b, and VOK's rise pulls it to VSS within about 2 ns. An NMOS of 0.5 um by 0.45 um from ymid
to VSS with its gate on Q, added to a copy of the deck, let the driver of the edge fix run at tt
(1.71e-5 nC). A 1 GOhm resistor in its place did not. Only tt was run this way.

## 3 Status

The present driver runs `powerup` at tt, slow and fast (1.71e-5, 1.99e-5 and 1.50e-5 nC,
`signoff sim signoff/pixel.toml powerup --corner tt,slow,fast`). This rests on the step sequence, not on a
repair. The fault is in `lvluph`: the kick of Q above VDD at the latch flip (see the note on up shifter
nodes kicked outside the rails) and the floating ymid.
