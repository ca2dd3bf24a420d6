# Flow: the platform's Liberty is not the kit's

The ORFS platform ihp-sg13g2 carries its own copies of the standard cells' Liberty files. They are revision
0.1.3 of the characterisation, and the kit under `PDK_ROOT` holds revision 0.1.4. About 7,000 lines differ
in each corner, pin capacitances among them, and the cell footprints are named differently (`AO21` against
`a21o`). A flow left at the platform's defaults would have timed the logic on models that sign-off does
not use.

`flow/common.mk` sets `TYP_LIB_FILES`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` and `CDL_FILE` to the kit's
files, and `flow/report.tcl` times the routed blocks with the libraries that the flow itself read. The cells'
LEF differs from the kit's only in its bus bit characters, and the GDS is the same file.
