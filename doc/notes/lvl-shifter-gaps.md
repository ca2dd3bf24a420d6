# Up shifters and the gaps between switch phases

## 1 Design

Every VDD-domain control leaves the logic through its own up shifter: an input inverter on VDDD, a
cross-coupled hv PMOS pair with hv NMOS pull-downs, and an output gate with VOK that clamps the output to its
reset state while VOK is low. The output gate has a weak, long pull-up and a wide pull-down, and a 37 fF MIM
capacitor on its output, so a switch turns on over 100 to 300 ns and off within about 15 ns. A late variant
drives its output gate from a second inverter whose weak pull-up charges another 37 fF, which delays its
turn-off by about 30 ns after the early variant's. A PMOS switch's gate is driven by `lvlupinv`, a VDD
inverter with a weak pull-down and a strong pull-up, fed from the clamped output.

The variants are listed below.

| Cell | Output gate | Clamp while VOK is low | Turn-off |
|---|---|---|---|
| lvlup | NOR of QB and VOK inverted | low | early |
| lvlupl | NOR of a delayed QB and VOK inverted | low | late |
| lvluph | NAND of QB and VOK | high | early |
| lvluphl | NAND of a delayed QB and VOK | high | late |

## 2 Results

`benches/lvl_gap.sp` drives the shifters from the synthesised `vco_ctl` logic, loads each with two hv
switches of 2 um by 0.45 um and 10 fF of route, and measures every pair at the thresholds of its switches:
2.3 V for a switch at VDARK, 1.15 V for one at VIN = 0.3 V, 0.75 V for an NMOS to VSS and VDD - 1.0 V for a
PMOS at VDD. The figures below come from `signoff sim signoff/pixel.toml lvl_gap --corner C` on the
schematic.

| Corner | Phases (ns) | Early before late (ns) | CW plates (ns) | PMOS gates (ns) | Least gap (ns) | Pull-down to PMOS ratio |
|---|---|---|---|---|---|---|
| tt | 114.6 | 42.3 | 74.4 | 131.5 | 42.3 | 16.2 |
| slow | 146.7 | 52.3 | 93.6 | 161.3 | 52.3 | 8.0 |
| fast | 96.9 | 37.2 | 63.9 | 119.1 | 37.2 | 26.4 |

The ratio compares the latch's pull-down at VGS = VDDD with its PMOS at VDD = 3.6 V, so the slow corner's
figure (0 C, VDDD 1.08 V) is the condition, against at least 2.5.

## 3 Failures met

- With pull-ups of 25 um (NOR, two in series) and 50 um (NAND), the least gap at fast was 20.8 ns, from
  WOD turning off at 2.3 V to WOS turning on at 0.75 V. The pull-ups are now 40 um and 80 um, and the same
  gap is 63.9 ns.
- The first bench tied its PMOS switch loads to a VDD node local to their subcircuit, which floated. At the
  slow corner the operating point then needed ngspice's transient fallback. The load now takes VDD as a port,
  and no corner falls back.
- A 5 ns print step limited the time step to 5 ns, and one run took 5 min 50 s. With a 1 us step limit the
  run takes about 25 s, and the gaps agree within 0.5 ns with a run at a 50 ns limit.
