# Dark pixel read 14 mV above VDARK

In the first `pix_fs` run at the typical corner the dark pixel read 1.314 V, 14 mV above VDARK, and full light
(36 pA for 2 ms) brought VIN down to 0.18 V, under the 0.3 V floor of the buffer's range. The pixel follower
and its replica in rstref were then W = 1 um, L = 1 um.

Three causes were found, each by a separate simulation.

1. Drain-induced barrier lowering. The replica works at VDS = VGS (about 1 V) and the pixel follower at
   VDD - OUT (about 2 V). With ideal 0.5 uA sources the pixel read 9.1 mV above the replica at L = 1 um and
   2.0 mV above it at L = 4 um.
2. Unit current mismatch. The NMOS sink that makes the PB diode worked at VDS = 2.4 V against 0.76 V in the NB
   diode, so PB units carried 0.562 uA while the pixel's NB sink at 1.3 V carried 0.527 uA. The replica then
   ran 6.5 % harder than the pixel follower.
3. Too little photodiode capacitance. The small follower added little gate capacitance, so the node had
   52 fF in place of the 60 fF that full scale assumes, and the signal came out as 1.12 V.

The follower and the replica were then made W = 2 um, L = 4 um, which also brought the photodiode node to about
59 fF. The bias cell got an NMOS cascode with its gate on IREF above the PB sink, which holds the sink near 1.4 V
at typical, close to the pixel sink's 1.3 V. The results of `pix_fs` after that change are listed below.

| Corner | Dark reading - VDARK (mV) | Full-scale signal (V) | VIN at full light (V) |
|---|---|---|---|
| tt | +4.7 | 0.979 | 0.321 |
| slow | +1.4 | 0.980 | 0.320 |
| fast | +7.5 | 0.973 | 0.327 |

At typical, the 4.7 mV consist of about 2.5 mV of reset feedthrough at the output (3.2 mV on the photodiode), about
-1 mV of hold pedestal, and the rest from the follower against its replica. The offset grows with VDD (+2.9 mV at the fast
corner with VDD = 3.0 V), which points to the follower's drain-induced barrier lowering.

## Later change

The second cause no longer applies. rstref now takes the replica's current from a copy of the pixel's own sink
on NB, and the follower is 2 by 5 um with a replica of nine such units (note "Dark level under mismatch"). At
the operating point the copy's drain sits near 2.2 V against the pixel sink's 1.3 V, but the 16 um sinks keep
that to a few tenths of a mV. `pix_fs` now gives the figures below.

| Corner | Dark reading - VDARK (mV) | Full-scale signal (V) | VIN at full light (V) |
|---|---|---|---|
| tt | +4.5 | 0.958 | 0.342 |
| slow | +2.9 | 0.958 | 0.342 |
| fast | +2.9 | 0.956 | 0.344 |

Its dark channel shares rstref and the SMP and RSTB sources with the full-light channel, which adds about 1.5 mV
at tt. Row dark_level reads one channel alone, as it is wired in the product, and gives +2.5, +2.1 and +1.9 mV
(VIN above the VDARK node).
