# Drawn core: VIN coupled into the summing node

## Finding

The first drawn core that passed DRC and LVS gave a step nonlinearity of 0.227 to 0.263 % in
`vco_step` on the extracted netlist, against 0.014 % on the schematic. The steps at tt were even to
within 0.003 mV except the last of each range. The last 100 Hz step (VIN = 0.3 V) read 0.046 mV low,
and the last 50 Hz step 0.007 mV low against its neighbours.

The extracted netlist held 0.44 fF between VIN and SUM. In the first track order the VIN and SUM tracks
ran side by side, 0.6 um apart, along most of the core. The bench moves VIN by -0.15 V inside every
measured interval but two. The interval of the last 100 Hz step holds the jump of +0.9 V back to 1.2 V
at 1910 us, and that of the last 50 Hz step holds no change at all. Each move of VIN puts 0.44 fF times
the move onto CINT. A fall of 0.15 V adds 0.066 fC to a step, and the jump of 0.9 V takes 0.40 fC off
it, so the last 100 Hz step lacks 0.46 fC (0.046 mV on 10 pF) and the last 50 Hz step 0.066 fC
(0.0066 mV), the shortfalls seen.

## Fix

The upper tracks were reordered so that VIN runs between VSS and VDD, five tracks from SUM, which now
sits between VDARK and OUT. The same bench at tt then gave 0.020 % (`signoff sim signoff/vco_core.toml
vco_step --corner tt`).
