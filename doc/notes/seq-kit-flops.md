# Sequencer as kit transistors stalls the chain

The synthesised sequencer (65 sg13g2_stdcell cells, 15 sg13g2_dfrbpq_1) was first run as the kit's
transistor netlist, as designed. Every run of a 3 to 9 ms test deck stopped with "Timestep too
small" (step 1.25e-18 s) at a clock edge, at tt and slow, with gear or trapezoidal integration, reltol 1e-3
or 1e-4, KLU, rshunt, cshunt, gmin, trtol, chgtol and maxord changes, port buffers on every pin and 10 to
50 fF wire loads on the inputs. One toggling sg13g2_dfrbpq_1 alone fails the same way under gear with
reltol 1e-4, and passes under other options, so the flip-flop's internal nodes are the cause, not the
synthesis. The one run that finished (fast, 9 ms) took 573 s of CPU, about a minute per simulated
millisecond, which alone would put the chain's 28 ms at about 27 minutes against its 15.

The chain, the reset-in-pulse bench and the dark power-up check now run the same synthesised logic as
XSPICE gates and registers (Yosys, generic gates with asynchronous reset) behind sg13g2_buf_1 port buffers,
which do run as kit transistors at VDDD. The kit-cell netlist is still built by `make netlists`. Running the
sequencer as transistors in the chain stays on the pending list.

`make seq_gates CORNER=tt` repeats the case with the committed deck. Its run on this tree stopped with
"Timestep too small" at 0.35 ms, trouble with node rstn. The option sweeps above were hand runs of
the same deck and are not kept.

## Cause

The kit's PSP 103 Verilog-A source has no `$limit` call, so ngspice applies no Newton voltage limiting to
the kit MOS devices it loads through OSDI. On a time step of a nanosecond or more across a switching
edge, a Newton iteration can then throw a weakly held node far outside the rails, and the model returns
NaN a few iterations later. ngspice starts every retry of a rejected step from the last iterate, not from
the accepted solution, and an OSDI device reads its bias straight from that vector. Every retry therefore
starts from NaN until the step reaches its minimum. The node named in the message is only the first NaN
node in ngspice's order, which is why it is always a top-level node such as CLK or RSTN.

This was seen with a probe compiled from Verilog-A that prints node voltages at every Newton iteration.
In seq_gates at tt, sequencer node n10 went from 0.95 V to -215 V and -1.4e4 V in three iterations of a
step at a clock edge, and the next iteration was NaN. The one-flip-flop case shows the same sequence on
CLKPOS, Q and D. Junction forward bias is not the trigger: in the last accepted point before the stop, no
sequencer node was more than 5 mV outside the rails.

A second fault hides behind the first. With the default trtol of 7, gear accepts time steps that let a
kit flip-flop toggle twice on one edge. The toggling flip-flop, checked against a run with a 1 ns maximum
step, toggled on 10 of 10 edges only with trtol 0.1 (trtol 1 and 0.3 each gave a wrong edge in 2 ms),
and seq_gates at tt with limiting but the default trtol finished with CATH at 4.30 ms and 150 us wide.

## Fix

The kit model is compiled with Newton limiting added (ngspice limitlog, 0.5 V, on gate-source,
gate-drain, source-bulk and both junction voltages). Limiting changes only the path of the Newton
iterations, so every converged point solves the kit's own equations. A bistable node with no reset can
still settle on its other state at the operating point.

With that model and `method=gear reltol=1e-4 trtol=0.1`, seq_gates ran to 7.5 ms at tt and gave CATH at
6.25 ms, 500 us wide, which is exactly what the RTL gives (60 hold cycles after reset, then 5 cathodic
cycles). It took 866 s of CPU at tt, 910 s at slow and 831 s at fast, and CATH came out the same at all
three corners (about 110 to 120 s per simulated millisecond).

The copy is made from the kit's source by `models/psp103-limiting.patch` and an OpenVAF build
(`make build/osdi/.spiceinit`), and `make own BENCH=NAME CORNER=NAME` reruns a bench with it. It can't
be selected from the sign-off configuration yet. A compiled model listed there is loaded after
the kit's own, and ngspice keeps the first module named psp103va, so the kit's model is the one used.
