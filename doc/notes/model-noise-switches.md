# Error model: switch and resistor noise in .noise

ngspice has no periodic noise analysis, so the model's noise term is an estimate from `.noise` of each
phase frozen, integrated from 1 Hz to 100 GHz. That holds only if the kit's devices are noisy there, so
each model run also integrates the noise of bare devices on 1 pF, fed from 0.8 V, and of the two
sampling capacitors in the circuit, against kT/C at the corner's temperature.

The table below gives the ratio of the integrated noise to kT/C at each corner. The bare devices are fed
from 0.8 V, with switch gates on the rail.

| Device | tt | slow | fast |
|---|---|---|---|
| rsil, 0.5/5 um | 0.993 | 0.993 | 0.993 |
| sg13_hv_nmos switch, 0.5/0.45 um | 1.003 | 1.003 | 1.003 |
| sg13_hv_pmos switch, 0.5/0.45 um | 0.062 | 0.016 | 0.449 |
| hold capacitor through the sample switch (sh, tracking at 0.8 V) | 1.025 | 1.027 | 1.023 |
| CS1 through its P1 switches (vco_core, extracted, at VDARK) | 0.927 | 0.933 | 0.920 |

A separate run at tt with the PMOS switch's source at 1.0 V read 0.96.

The resistor and the NMOS switch are noisy as expected. A fully-on PMOS switch reads far below kT/C at
0.8 V, by a factor that moves with the corner, and a little below at 1.0 V. Integrated noise below kT/C
means that some contribution is negative, as the toolchain notes say of the kit's fully-on switches. The
spectrum itself was not examined.

The sampled path of this design has NMOS switches only (sh and vco_core), and its own checks read close to
kT/C. CS1 reads 7 to 8 % low. The parasitic capacitance of its plates to VSS and VDARK, which shares the
differential noise, would explain that, but it was not separated. The model prints every ratio at each
corner as noise_check_*, and its noise figures are named noise_est_* because they are estimates from
`.noise`.
