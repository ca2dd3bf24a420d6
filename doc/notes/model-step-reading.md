# Error model: step readings of the core bench

## Window reading

OUT is read 45 us into P1, after the transfer of the P2 before it. The first core bench took its step
at no signal from the readings at 245 and 345 us, but the window up of cycle 3 takes place in that P1,
so the "step" read 998 mV and the transistors' full-scale rate came out at 51.5 Hz. The step at no
signal is now the first level of the 100 Hz sweep, and the window readings span cycles 4 and 5 only.

## Seven digits

ngspice keeps a measured value to seven significant digits. OUT near 1.3 V was therefore read to 1 uV,
which is 0.01 fC on CINT and quantised the step residuals and the injection (q_inject_50_fc read
exactly 0.0100271, one quantum, at tt). OUT is now read against a 1.3 V reference source, so the
difference is resolved to a few nanovolts. At tt the injection of the 50 Hz range reads 0.0165 fC, and
the 50 Hz range's dynamic range moved from 39.2 to 38.3 dB with it.
