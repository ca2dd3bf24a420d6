# Driver mismatch runs stopped at the phase edges

Without a global simulator option, the mismatch runs of `drv_balance` stopped with "Timestep too small" at
the edges of CATH, ANOD and ZERO (30, 630 and 1130 us). ngspice named node `iref`, which is only the first NaN
node in its order. With the up shifter of that time, whose output switched in about 1 ns, 5 of 24 runs failed
at tt, 1 of 24 at fast and none at slow (seeds 1 to 12), and 2 of 48 with seeds 13 to 24 at tt and fast.

Two runs split the trigger. With the shifters replaced by the sequencer's 20 ns edges through 1 kOhm, no run
of 24 failed at tt. The shifters alone, each loaded by 20 fF, also ran 24 of 24. The fault was therefore the
shifter's 1 ns edge into the driver's enable gates. The ISEL gates (a NAND of CATH or ANOD with ISEL and an
inverter after it) were the ones that toggled as hv logic with each phase. In a run with a 0.25 ns step limit,
with those gates at 2 um length, the NAND output rose to 3.50 V and the inverter output fell to -0.37 V at
VDD = 3.3 V. Lengthening only the NAND devices to 2 um left 1 failure in 72. Making the ISEL selection static
left 1 in 120, at a ZERO edge.

The up shifter was then redesigned to turn on over a few hundred ns and off within about 15 ns. With it, the old
driver ran 120 of 120, but the slow turn-on showed a make-before-break overlap. Each pass switch to a
cascode bias line was gated by the pin and each clamp by the pin's inverter, so both conducted during the
ramp. At tt, VCN fell from 1.27 V to 0 V at the cathodic turn-on and VCP rose from 1.83 V to 3.30 V at the
anodic one, and each took microseconds to recover. With static ISEL alone the nominal imbalance grew to
0.37 %, and one run in 72 still stopped (tt, isel = 0, sample 9, at 630.24 us).

The driver now has two changes.

1. ISEL only sets static switches. GC2 follows GC1 through an NMOS switch on ISEL and is clamped by ISELB,
   and GP2 follows GP1 through a PMOS switch on ISELB and is clamped by ISEL. No hv gate toggles with CATH
   and ANOD except the pin inverters.
2. The pass switch M40 and the clamp M45 take a second minimum-length inverter output (CATHD, ANODD) in
   place of the pin. The inverters sharpen the shifter's ramp, so each overlap lasts one inverter delay.

At tt VCN now dips to 1.03 V and VCP rises to 2.17 V at turn-on, which is the charge shared with the cascode
gates.

The fault is not closed. With the deck's `reltol=1e-4`, 71 of the 72 mismatch runs give a figure (worst
1.28 %, slow, isel = 0, sample 4). The run at tt, isel = 0, sample 11 stops at 30.02 us, while the CATH
shifter's latch flips and its output dips to about -0.28 V before the slow rise. The same run passed once the
driver's pins took the sequencer's edges through 1 kOhm and the shifters drove a copy of the driver's input
inverters, but that is a single run, not a count.

Two other forms were tried and dropped. Long-channel enable inverters (L = 4 um) with delayed copies for the
pass switches ran 192 of 192 with the fast shifter, but kicked the delayed copies 0.35 V above VDD and stopped
once in 72 with the slow shifter (tt, isel = 0, sample 9, at 30.02 us). Adding about 50 fF (cap_cmim, 6 um by 6 um) to each enable node
slowed the edges to about 10 ns, but lengthened the overlaps until VCN fell to 0.1 V.

Note that a single run passing or failing is not a verdict. The same failing run passed when only the order
of the devices in the netlist was changed, so every variant was judged on 48 to 192 runs.

With the slow shifter the nominal imbalance read 0.23 to 0.36 % at tt, against about 0.03 % at the other
corners. The anodic current started about 1 us late in that solution. A rerun with `reltol=1e-4` read
0.006 %, while a 0.2 us step limit left it at 0.35 %, so the error came from the default tolerance and
not from the circuit. `drv_balance` now sets `reltol=1e-4` in its own deck.
