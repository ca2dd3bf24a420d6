# VCO control as synthesised logic

## 1 Design

The VCO's control is `rtl/vco_ctl.sv`, synthesised with the sequencer's flow to generic gates and run in
ngspice as XSPICE gates and registers behind sg13g2_buf_1 port buffers (`make netlists` writes
`build/netlist/vco_ctl_xspice.spice` with `scripts/logic_xspice.py`). The phases are combinational in CLK
and the static RNG. Every window output is a product of two registers, one clocked on each edge of CLK, so
each output changes on exactly one register edge and never on a clock edge that a register also follows.

The registers are listed below.

| Register | Clock | Reset (RSTN low) | Function |
|---|---|---|---|
| down | CLK rising | 0 | window down decided from HI (also EVT) |
| up | CLK rising | 0 | window up decided from LO, HI absent |
| down_late, up_late | CLK falling | 0 | mark the second phase of a window |
| sampled | SMP falling, D = 1 | 0 | end of the first sample after reset |
| sampled_sync | CLK rising | 0 | first synchroniser stage |
| clr | CLK rising | 1 | clear, released by the second stage |

No decision is taken while CLR is high or in the cycle after a decision. The SystemVerilog output for CW's
outer plate to VDARK is `wod`, because `wor` is a reserved word of SystemVerilog (a wired-OR net type).

## 2 Results

`make seq_tb` runs the sequencer's and this testbench in Icarus and prints the sums. Both benches
reported `failures = 0` and `reset_unknown = 0` (run by `signoff sim signoff/pixel.toml seq_tb`). The
testbench checks every output against a reference model twice a phase, both pairs of CW's switches for
overlap, zero-width glitches, one window per event and never two events in a row, no decision while CLR, a
30 us reset inside an event and inside a window up, and SMP's phase swept against CLK in 5 us steps.

The synthesised netlist ran in `lvl_gap` at tt, slow and fast, through a window down at 350 us and a window
up at 550 us, and every shifter crossing came at the edge that the logic orders.

## 3 Failures met

- The first testbench waited for an event that a faulty clear never allowed, so it hung instead of
  failing. It now has a time-out that counts as a failure and prints both counts.
- The first overlap check of WIR and WIN counted the zero-delay update of a complement as an overlap. It
  now looks 1 ns after each change.

The planted fault `tests/faults/sample_on_clock.patch` looks for the end of SMP only at rising CLK edges
(the failure that a clock-sampled SMP would have). Applied to a copy, `make seq_tb` printed
`failures = 5948`.
