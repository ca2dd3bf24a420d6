# Flow: the kit's LVS in flat mode mismatches every port

The flow's `make lvs` fails as installed, so the flow script runs the kit's KLayout LVS deck
(`run_lvs.py`) on each block's final GDS against the flow's CDL netlist with the kit's cell CDL appended.
In its default flat mode the comparison failed on the sequencer with seven errors, one a port:
`Port mismatch 'A,clk' vs. 'CLK'`, `'X,anod' vs. 'ANOD'` and so on. Every device and net matched. Flat
extraction merges the cells' own pin labels (A, X) with the top-level label on each port net, and the
merged name no longer matches the port.

The script runs the deck with `--run_mode=deep`, which keeps the cells' labels inside the cells. Both blocks
then match. With one pin of one gate moved to another net in a copy of the CDL, the same run reported
`netlists do not match`. `run_lvs.py` exits 0 on a mismatch, so the script reads its verdict line.
