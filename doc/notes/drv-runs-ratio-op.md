# Driver DC ratio: second operating point settled with the source off

## 1 Finding

The first form of `drv_ratio` solved two DC operating points in one run: one with the cathodic phase on,
then, after `alter` had switched the sequencer sources, one with the anodic phase on. In 49 of the 50 samples
at slow and 30 uA the pulse imbalance of `drv_balance` of the same seed differed from the DC ratio error by
-0.073 to -0.083 %. Sample 20 gave an anodic current of -7.59 uA against 29.30 uA cathodic, a ratio error of
-125.9 %, while the pulse of the same seed was balanced to -0.004 %.

The anodic operating point of that sample had VCN at 0.068 V, VCP at 1.89 V and PG at 2.97 V, so the cascode
bias and the PMOS diode were off and the source units carried nothing. The cathodic operating point of the
same run had PG at 2.21 V. The solver had left the right state and settled in one with the bias at rest.

## 2 Fix

Each phase is now reached by a short transient from the cathodic operating point, with the electrode held at
VMID: the cathodic phase is on from the start to 200 us, the anodic phase from 250 us to 450 us, and each
current is the mean over the last 50 us of its phase. The circuit keeps its state through the switch, as it
does in `drv_balance`. Sample 20 now gives 29.296 and 29.319 uA, a ratio error of +0.078 %, and a transient
share of -0.082 %, in line with the other 49 samples (-0.073 to -0.083 %).

## 3 Open

Whether the VCN and VCP bias has a stable state at rest, which a power-up could reach, was not examined
here. `powerup` covers the driver's start-up.
