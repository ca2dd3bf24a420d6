# Window ramp of CW's outer plate

## 1 Design

CW's inner plate rests on VDARK (WIR) and joins the summing node only in a window cycle (WIN). Its outer
plate moves as a ramp of 0.5 uA: down to VSS through a one-unit NMOS sink on NB (WOS), and up to VDARK
through a PMOS whose source and well sit at VDARK, mirrored from a diode that a one-unit NB sink biases
(WOR). Each source ends in triode at its rail, so the plate always has a DC path and ends at VSS or
VDARK exactly. The diode draws a steady 0.5 uA out of VDARK.

| Window | P1 | P2 |
|---|---|---|
| down (WDN) | outer plate ramps to VSS, inner plate on VDARK | inner plate on the node, outer plate ramps to VDARK: OUT falls 1.0 V |
| up (WUP) | inner plate on the node, outer plate ramps to VSS: OUT rises 1.0 V | inner plate on VDARK, outer plate ramps to VDARK |

## 2 OTA slew current

The OTA's fold sources gave 0.75 uA of slew current, so a 0.5 uA ramp was two thirds of it. The fold
sources are now two units (1 uA) against the 1 uA tail, which gives 1 uA either way; the output branch
devices were widened by the same factor to keep their current density.

## 3 Summing node excursion

The largest excursion comes in the first 2 to 4 us of each on-node ramp. Runs of `vco_step` windows
at slow in a scratch copy:

| OTA input pair | ramp | excursion |
|---|---|---|
| W/L = 4/2 um | 0.5 uA | 97 mV |
| W/L = 16/2 um | 0.5 uA | 76 mV |
| W/L = 4/2 um | 0.37 uA | 58 mV |

The pair is now 16/2 um (deeper in weak inversion, more gm for the same current), and the ramp stays at
0.5 uA, about 20 us for 10 pC. `vco_step` at slow then reads 76 mV, and the windows read -1001.1 mV
(WDN) and +999.7 mV (WUP).

In the 16 mismatch samples of `vco_step` at slow the summing node's highest level reached 1.55 V in
one sample. That sample was not examined.
