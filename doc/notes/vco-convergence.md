# VCO transient stops at clock edges

## Symptom

Every transient of the whole VCO (vco_ctl, vco_core and vco_cmp together) stops
with "Timestep too small" within the first few clock cycles at tt. The failure
falls on a clock edge or on the strobe ramp, and ngspice names a node driven
through a resistor (VDARK, or PB when VDARK is ideal), which only shows where the
Newton residual ended up. Each cell alone runs: vco_ctl for 0.5 ms with its
outputs loaded, vco_core for 3.3 ms with bench phases (vco_step), and vco_cmp
for 4 ms with bench phases (vco_cmp).

## What was tried

1. The first vco_ctl had 224 devices and the comparators latched with clocked
   inverters. The operating point failed, and the transient cost about 8 s of
   CPU a cycle, which would put vco_fs near 40 min. vco_ctl was cut to 112
   devices with shorter gate chains, and CS1 now takes the main phases directly.
2. The comparator alone failed once CMPCLKB lagged CMPCLK by 5 ns. Its
   clocked-inverter latch left stack nodes floating, and they were coupled
   0.14 V above VDD, while its NMOS auto-zero input was coupled 0.3 V below
   ground. The latch now uses transmission gates. The VHI comparator has PMOS
   stages auto-zeroed near VDD, so no input node leaves the rails, and both
   preamplifiers are DC-coupled pairs of matched stages. This cured the
   comparator alone but not the whole VCO.
3. Simulator settings had no lasting effect on the whole VCO. The failure only
   moved to a later edge. Those tried were abstol 1e-11 to 1e-9, vntol 1e-5 to
   1e-4, reltol 1e-5 to 1e-3, trtol 20, maxord 1, method trap, itl4 up to 100,
   gmin, rshunt 1e9 to 1e15, cshunt, KLU (stopped after 14 min with no result),
   a maximum step of 0.2 us, .nodeset on every latch, start with uic and a
   supply ramp, and extra capacitance on VDARK, PB and NB. Two other changes
   also failed. The plain capacitors in place of cap_cmim still failed, so its
   55 mOhm series resistor is not the cause. Moving all the VDARK connections of
   vco_core to a private source also failed.

The same stop also ends 1 of 16 mismatch runs of vco_step at slow (sample 13)
and 1 at fast (sample 6). Both stop at about 0.36 ms, in the transfer that
follows the window cycle. vco_step drives vco_core alone, so vco_core can also
trigger the failure.

## Cause

The stop has the same cause as the sequencer's (see the note on the sequencer as kit transistors). The
kit's PSP 103 model has no Newton voltage limiting, so an iteration across a fast edge can throw a node
far outside the rails until the model returns NaN, and ngspice then retries every smaller step from that
NaN vector. This also explains why the named node (VDARK, PB) moved with every change and why no
simulator setting helped for long. With the kit's model, the 5 ms cut of vco_fs now stops at the
operating point at tt (NaN on VDARK and every node after it) and at 2.40 ms at slow.

## Fix

With the kit model compiled with Newton limiting (described in the sequencer note) and the block's
circuits unchanged, the 5 ms cut of vco_fs ran to the end at tt in 137 s of CPU and at slow in 165 s
(27 and 33 s per simulated millisecond) under `method=gear reltol=1e-4`. The cut holds no event, so it
shows only that the run completes. The sequencer showed that the default trtol lets a kit flip-flop
toggle twice on one edge, so the VCO's own latches must also be run with trtol 0.1 before any figure
is trusted. With trtol 0.1 the same cut ran to the end at tt in 341 s of CPU and at slow in 416 s (68 and
83 s per simulated millisecond), which would put the 33 ms of vco_fs near 40 minutes.

## Status

abstol 1e-11 was needed for vco_ctl's operating point, and it is set in the block benches. Through
sign-off, vco_fs, vco_recover and vco_dark still stall, because the limited model can't be selected from
the sign-off configuration (see the sequencer note). `make own BENCH=vco_fs CORNER=tt` runs the whole
33 ms of vco_fs with the limited model at the default trtol in 754 s of CPU, and it shows a fault of the
VCO itself, kept in its own note. trtol 0.1 makes the kit model (without limiting) stall in more of the
block benches (reset_pulse at every corner, 18 of 78 drv_balance runs), so the sign-off options keep
the default trtol.
