# Comparator load on the integrator

## 1 Design

vco_cmp has no latch. Each comparator is an auto-zeroed two-stage preamplifier followed by VDD
inverters, and the logic registers HI and LO at the rising edge of CLK, the end of P2. In P1 the input
capacitors take the threshold (VDD and VDARK for VHI, three units of VDARK and one of VSS for VLO) while
the first stage is shorted on P1E; in P2 transmission gates put every input capacitor on OUT. The
capacitors therefore move onto OUT in the same phase as the transfer, while the summing node is joined
to CS, and leave it after P2E has opened.

## 2 Charge taken from the integrator

With the comparators and their down shifters on OUT (`vco_step_cmp`), the step at full scale read
9.976 mV against 10.007 mV without them, at tt. The loss was the same at every VIN (0.032 mV, 0.32 fC a
cycle), so it acts as an offset of 0.3 % of full scale. It came with a kick of the net input charge
(about 30 fC) when the transmission gates close: OUT and the summing node moved 0.18 V up at OUT = 1.3 V
and 0.20 V down at OUT = 2.3 V, for about 0.3 us.

Runs in a scratch copy, tt:

| Case | full-scale step | summing node excursion |
|---|---|---|
| no comparators, 0.4 pF on OUT | 10.007 mV | 82 mV |
| comparators, 20 fF of wire on OUT | 9.976 mV | 227 mV |
| comparators, own bias lines | 9.976 mV | 227 mV |
| comparators, VDARK without source resistance | 9.981 mV | 227 mV |
| comparators, reltol 1e-6 or gear | 9.975 mV | 227 mV |
| comparators, 1 pF more on OUT | 10.012 mV | 89 mV |

The loss follows the size of the kick and not the bias lines, VDARK or the solver. Integrating the
branch currents of the summing node over one cycle did not close to better than 1 fC, so the device
that carries the 0.32 fC was not isolated.

## 3 Fix

vco_core carries 1 pF (CL, cap_cmim) from OUT to VSS. The kick falls below 30 mV and the loss below the
solver's resolution: 10.013 mV with the comparators against 10.013 mV without at tt, and 9.991 against
9.993 mV at slow. The OTA stays single-pole (90 deg in `int_pm`).

The 4.4 fC a cycle of the earlier comparators was not reproduced here, since the earlier cells are
replaced.
