# VCO output overshoots at its second event

The first run of the whole VCO that reached its end (`make own BENCH=vco_fs CORNER=tt`, limited MOS
model, default trtol, 754 s of CPU) gave these edges of EVTH at 1.0 V of signal in the 100 Hz range.

| Edge | Time (ms) |
|---|---|
| falls from its power-up state | 0.15 |
| first rise | 10.65 |
| second rise | 21.15 |
| third rise | 21.40 |
| fourth rise | 31.55 |

The first event comes 10.5 ms after the clear is released, as 100 steps of 10 mV to VHI predict, and the
first period is 10.5 ms (95 Hz). At the second event OUT reached 3.28 V, far above VHI, and a second edge
followed 250 us later. OUT then fell to -0.14 V, below VLO. vco_fs measures from the first to the third
rising edge and so reads 186 Hz. EVTH also starts high at power-up and stays high until after the clear
is released, which the sequencer would take as an event.

The cause is not found yet. The window removes 1.0 V in vco_step, where bench sources drive the phases,
so the fault lies in vco_ctl or vco_cmp working together with the core. The run used the default trtol,
which lets kit latches toggle twice on one edge, so a rerun with trtol 0.1 (about 40 minutes of CPU)
must come before the circuit is changed. fs_100 stays pending with this figure.
