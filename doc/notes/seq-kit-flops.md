# Sequencer as kit transistors stalls the chain

The synthesised sequencer (65 sg13g2_stdcell cells, 15 sg13g2_dfrbpq_1) was first run as the kit's
transistor netlist, as the architecture asks. Every run of a 3 to 9 ms test deck stopped with "Timestep too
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
