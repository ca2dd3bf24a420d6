# Operating points of the VCO benches

Every bench below converges without ngspice's transient start (no 'Transient op' line in run.log).

| Bench | Failure seen | Fix |
|---|---|---|
| vco_step | The phase sources began low, so at the operating point both plates of CS1 and CS2 had no DC path; gmin and source stepping failed. | The phases start in P1, the reset state, with P1, P1E, Q1 and Q1E high. |
| int_pm | An integrator has no DC level: the summing node reaches DC only through the OTA loop and capacitors. | 1 GOhm across CINT in the bench, pole at 16 Hz. |
| vco_fs, vco_dark, vco_recover | With VOK high at the operating point, the shifters' latches are free, and the operating point failed with NaN on every comparator node. Halving it: logic and shifters alone, and with vco_core, converge; with vco_cmp it fails; with P1E from a bench source in place of its shifter it converges. | VOK starts low and rises at 5 us, so the operating point is the shifters' clamped reset state. |

The comparator's preamplifier inputs have a DC path only through the auto-zero switches on P1E, so
the operating point depends on P1E being solved high from the first iteration. A shifter whose
output is set by a free latch and a weak pull-up does not give that; its clamp does.
