# Drawn core: sampling leads side by side across the capacitors

## Finding

The first common-centroid sampling array passed DRC, LVS and step_nonlin (0.015 % at tt), but the
extracted netlist held 10.3 fF from si1 to so1 and 10.1 fF from si2 to so2, against 1.1 and 0.8 fF
before, with a further 5.9 fF from si1 to so2 and 4.4 fF from si2 to so1. On the extracted core,
`vco_step` gave full-scale steps of 12.74 to 13.41 mV in the 100 Hz range over the three corners,
against 10.02 mV on the schematic at tt, and a range_ratio of 2.154 to 2.181 against the
specification's 1.94 to 2.06. The vco_core sign-off judges only step_nonlin, so it did not fail.

In that drawing each unit sent both plates into the outer column gap beside it. Each outer gap then
held four Metal4 leads, top and bottom plates of two units, 0.5 um apart over about 35 to 50 um
down to the tracks. Their side coupling lies in parallel with CS1 and CS2, and in the 100 Hz range
the cross terms add to the step as well.

## Fix

Each unit now sends its top plate into the outer gap and its bottom plate into the middle gap, so
top-plate and bottom-plate leads never run side by side. The extracted netlist then holds 1.5 fF from
si1 to so1 and 1.1 fF from si2 to so2, and the cross terms are 0.4 and 0.2 fF. The leads of the same
plate still run together (12.8 fF from so1 to so2 and 4.9 fF from si1 to si2), which puts no charge
on CINT: both bottom plates are driven, and both top plates rest on VDARK or on the summing node,
which the loop holds at VDARK. `signoff run signoff/vco_core.toml` then gave full-scale steps of 10.24
to 10.36 mV and 5.11 to 5.16 mV, and a range_ratio of 2.004, at all three corners on the extracted core.
