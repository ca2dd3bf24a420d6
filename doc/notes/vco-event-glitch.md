# VCO event output at the default trtol

The first run of the whole VCO that reached its end (`make own BENCH=vco_fs CORNER=tt`, limited MOS
model, default trtol, 754 s of CPU) read 186 Hz at 1.0 V of signal in the 100 Hz range. A second run of
the same deck to 23 ms, with HI, LO, the window switches and the phases written out, showed why.

| Signal | Pulse start (ms) | Width |
|---|---|---|
| EVTH | 10.65 | 100 us |
| EVTH | 21.15 | 100 us |
| EVTH | 21.40 | 12 ns |
| HI | 21.40 | 78 ns |
| LO | 3.0, 9.0, 19.6 | 2.6, 12.5 and 53 ns |

The integrator worked as designed. OUT climbed 9.3 to 9.5 mV a cycle, HI fired when OUT
passed 2.30 V, the window took OUT from 2.303 V to 1.311 V, and the two real events were 10.50 ms apart.
The nanosecond pulses on HI, LO and EVTH at clock edges made vco_fs count a third event.

The same deck with trtol 0.1 (2001 s of CPU) has no such pulse. Its events come at 10.65, 21.15 and
31.65 ms, so vco_fs reads 95.2 Hz, and OUT never falls below 1.20 V. The pulses were the integration
error that lets kit latches toggle twice on one edge, not the circuit, so `make own` now adds trtol 0.1.

Two faults remain in the circuit and are open:

- EVTH powers up high and falls only at 0.15 ms, after the clear has ended, so the clear does not reset
  the event latch. A sequencer released before then would take it as an event.
- During the window OUT rises to 3.27 V for about 14 us before it settles 1.0 V lower.
