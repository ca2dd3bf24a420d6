# Drawn core: tap rings too near the gates

## Finding

The first GDS of `layout/vco_core.tcl` failed the kit's KLayout deck with 76 markers of four extra
rules: pSD.i and pSD.i1 (pSD enclosure of a PFET gate, 0.40 um inside ThickGateOx) on the PMOS, and
pSD.j and pSD.j1 (pSD space to an NFET gate, 0.40 um inside ThickGateOx) on the NMOS. Every marker lay
on the top edge of a gate. The script asks the kit's MOS generator for a bottom gate contact only
(`topc 0`), so that drains and sources can rise on Metal2 past the top of the device. Without the top
contact the generator draws the guard ring at its least distance from the gate, and the ring's pSD
then comes within 0.40 um of the gate end.

## Fix

Each device is now generated with `set_y_to_guard 0.9`, which holds the ring 0.9 um from the device
core at top and bottom. A scratch GDS of single devices with this setting, and the whole core after
it, gave no violation in the deck (`signoff run signoff/vco_core.toml --only drc,lvs`).
