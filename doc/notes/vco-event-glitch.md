# VCO event output glitches at a clock edge

The first run of the whole VCO that reached its end (`make own BENCH=vco_fs CORNER=tt`, limited MOS
model, default trtol, 754 s of CPU) read 186 Hz at 1.0 V of signal in the 100 Hz range. A second run of
the same deck to 23 ms, with HI, LO, the window switches and the phases written out, shows why.

| Signal | Pulse start (ms) | Width |
|---|---|---|
| EVTH | 10.65 | 100 us |
| EVTH | 21.15 | 100 us |
| EVTH | 21.40 | 12 ns |
| HI | 10.60, 21.10 | one cycle each |
| HI | 21.40 | 78 ns |
| LO | 3.0, 9.0, 19.6 | 2.6, 12.5 and 53 ns |

The integrator itself does what the architecture asks. OUT climbs 9.3 to 9.5 mV a cycle, HI fires when
OUT passes 2.30 V, the window takes OUT from 2.303 V to 1.311 V, and the two real events are 10.50 ms
apart (95.2 Hz). The faults are elsewhere:

- HI, LO and EVTH glitch for nanoseconds at clock edges. vco_fs counts its third rising edge of EVTH,
  which is the 12 ns glitch at 21.40 ms, so it reads 186 Hz. A glitch on EVTH can also reach the
  sequencer, whose synchroniser samples on the same clock edge.
- During the window OUT spends 14 us above 2.5 V, up to 3.28 V, before it settles 1.0 V lower.

The glitches come from the comparator latches or vco_ctl's gating at the phase edges. The run used the
default trtol, which lets kit latches toggle twice on one edge, so a rerun with trtol 0.1 (about
40 minutes of CPU) must show whether they are in the circuit before it is changed. fs_100 stays pending.
