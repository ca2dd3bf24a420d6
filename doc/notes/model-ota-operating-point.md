# Error model: the OTA bench's operating point failed

## Cause

The model's OTA bench first closed the amplifier's DC loop through 1 TOhm from OUT to the summing node,
with 1 F holding the summing node for the 0.1 Hz gain. At tt the operating point failed dynamic gmin
stepping, true gmin stepping and source stepping at each of the three output levels, and ngspice went
on to the AC analysis from that failed point. The run printed an input offset of -35 mV and a gain of
78 dB, and took 153 s. The junction leakage of the switches on the summing node flows through the
feedback resistor, where a fraction of a picoampere is worth volts. That is the likely cause; it was
not examined further.

## Fix

The feedback resistor is now an inductor of 1 GH, which is a short at DC and an open at 0.1 Hz. The
operating point converges by dynamic gmin stepping in 0.5 s, and the offset reads -0.16 mV at tt. The
model also treats "source stepping failed" in any of its logs as a failed simulation and exits with 1,
because ngspice itself carries on.
