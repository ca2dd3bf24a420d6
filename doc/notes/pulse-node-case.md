# Driver enable logic shorted by a node name

The first driver netlist named the NAND stack node of the anodic ISEL gate `a2` and the gate's buffered output
`A2`. SPICE node names are case-insensitive, so both were one node. The NAND output and its inverter were tied
together at about 0.28 V, the ISEL cascode gate of the source stayed at VDD, and the PMOS cascode bias line
VCP was pulled up through the pass device, which cut off the whole anodic side.

The stack nodes are now `nandc` and `nanda`, and the enables are `CATH2` and `ANOD2`. No two nets of a cell
differ only in case.
