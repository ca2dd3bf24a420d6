# Error model: CS,on counted coupling that moves no charge

## Cause

The first cut took CS,on from the extracted core as every capacitance between a moving outer plate
(so1, and so2 in the 100 Hz range) and any net on the summing node side, SUM and INM included. At tt
that gave 103.85 fF, while the core's own steps rose by about 103.1 fC per volt of signal, and the model's
full-scale rate stood 0.74 % above the transistors'. The extracted coupling from so1 and so2 to SUM
(0.22 and 0.43 fF) is on the summing node in both phases. The charge that it carries into the node as
the outer plate moves to VIN in P2 flows back out as the plate returns to VDARK in P1, so over a cycle
it moves nothing.

## Fix

CS,on now counts only the capacitance between a moving outer plate and an inner plate that joins the
summing node in P2 alone (si1, and si2 in the 100 Hz range): the MIM units and their extracted coupling,
cross terms such as si1 to so2 included. At tt CS,on is 103.20 fF and the agreement is 0.11 %.
