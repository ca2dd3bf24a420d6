# kakapo-pixel datasheet

## 1 Description

kakapo-pixel is one stimulating pixel channel of an epiretinal prosthesis in IHP SG13G2, built from
sg13_hv MOS, cap_cmim and rsil. A photodiode's charge is integrated under global reset, sampled and held,
and buffered. A switched-capacitor VCO clocked at 10 kHz turns the held signal, VDARK - VIN with 1.0 V as
full scale, into an event rate that is linear and exact on average: each clock cycle adds
CS (VDARK - VIN) to the integrator, and each event removes a fixed window charge CW VDARK and keeps the
residue. A second equal sampling capacitor selects the range, about 100 Hz (RNG = 1) or 50 Hz (RNG = 0) at
full scale, with thresholds and clock unchanged. Each event starts one charge-balanced biphasic pulse of
10 or 30 uA into 10 kOhm and 100 nF: cathodic 500 us, interphase 100 us, anodic 500 us, then Zero 1 ms with
the electrode shorted to its return.

The ideal rate is

    f = fCLK CS,on (VDARK - VIN) / (CW VDARK)

with fCLK = 10 kHz, CS,on = 100 fF (RNG = 1) or 50 fF (RNG = 0), CW = 7.7 pF and VDARK = 1.30 V, which
gives 99.9 Hz and 49.95 Hz at full scale.

## 2 Pins

The pins of the channel are listed below.

| Pin | Domain | Function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | analog supply, VCO and driver |
| VDDD | 1.2 V +-10 % | logic and the low side of the level shifters |
| PD | analog | photodiode node |
| RSTB | VDD logic | global pixel reset, active low |
| SMP | VDD logic | sample, high tracks |
| VDARK | analog, 1.30 V | dark reference, sinks 0.5 uA |
| IREF | analog | 1 uA drawn out of the pin to VSS |
| CLK | VDDD logic | 10 kHz clock, 50 % duty |
| RSTN | VDDD logic | reset of the logic and the VCO, active low |
| RNG | VDD, static | 1 selects the 100 Hz range, 0 the 50 Hz range |
| ISEL | VDD, static | 1 selects 30 uA, 0 selects 10 uA |
| ELEC | analog | electrode, 10 kOhm and 100 nF in series to VMID |
| VMID | analog | electrode return at VDD/2 |
| EVT | VDDD logic | VCO event, for observation |

## 3 Operating conditions

The channel is specified from 3.0 to 3.6 V on VDD, 1.08 to 1.32 V on VDDD and 0 to 70 C. VDD may come
first. While VDDD is absent, the power-good detector holds VOK low, which clamps every up shifter to its
reset state: the driver's sink and source are off, Zero shorts the electrode, and the integrator is
cleared. RSTN must stay low until VDDD and CLK are running. The VCO stays cleared after RSTN rises until
the end of the first sample, so an empty hold capacitor gives no event.

RNG and ISEL are static pins. Change them only while RSTN is low, because a change of ISEL inside a pulse
makes the two phases unequal and a change of RNG inside a frame changes the step that the frame is
integrated with.

The three corners that every figure below is held to are listed in the next table.

| Corner | Process | VDD | VDDD | Temperature | Passives |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.2 V | 27 C | typical |
| slow | ss | 3.0 V | 1.08 V | 0 C | wcs |
| fast | ff | 3.6 V | 1.32 V | 70 C | bcs |

## 4 Block diagram

```
 IPH + CPD                        VDARK 1.30 V                                         IREF 1 uA
    |                                  |                                                   |
  [pix]-OUT->[sh]-HOLD->[buf]-VIN->[vco_core]-OUT->[vco_cmp]-HI,LO->[lvldn]----.            |
    ^ VRST                             ^ P1 P2 P1E P2E, CW plates, CLR          |            |
 [rstref]<-VDARK                       '--------[lvlup] x 13 <---.              v            |
                                                                  '--- logic (VDDD): vco_ctl + seq <- CLK, RSTN
 [bias]<-IREF  NB, PB to every block, IDRV --------------------.        | CATH ANOD ZERO, EVT out
 [pwrok]<-VDDD  VOK to every lvlup                              '-> [drv] <-[lvlup] x3
                                                                     '-ELEC-> 10k + 100n -> VMID
```

vco_core is the drawn block: CS1 and CS2 (two 25 fF units each, common centroid, ring of dummies), CW,
CINT as two halves, their switches, and a single-stage folded-cascode OTA with an NMOS input pair at
VDARK. vco_cmp holds two auto-zeroed preamplifiers without latches, one for VHI = (VDD + VDARK) / 2 and one
for VLO = 0.75 VDARK; the logic samples them at the rising edge of CLK. vco_ctl and seq are synthesised
logic at VDDD.

## 5 Results

RESULTS_TABLE

## 6 Error budget

The model splits the full-scale error of the average rate in the 100 Hz range into the terms below, each
as a percentage of the ideal 99.9 Hz. Its parameters come from block simulations at each corner on the
extracted core (the model bench, CI run named in section 5).

BUDGET_TABLE

The capacitor ratio dominates. CS,on reads 103.2 fF at tt on the extracted core against 100 fF of MIM
units, because the wiring between the outer and inner plates of the sampling array adds about 3 fF, while
CW and CINT follow the corner's MIM capacitance together. The ratio, not the capacitance, sets the rate, so the term moves by
only 1.1 % from slow to fast. The nonlinearity of the average rate is small beside the limit of 1 %: the
INL over 0.1 to 1.0 V is at most 0.051 % in the 100 Hz range and 0.022 % in the 50 Hz range.

The noise of the sampled path is an estimate from .noise, since ngspice has no periodic noise analysis. At
tt the held sample carries 47 uV rms and the buffer's output 763 uV rms, which give a period jitter of
0.008 % at full scale and a rate error over one frame of 0.005 %.

## 7 Typical curves

Rate against signal at tt, model lines with the transistor points from the drawn core's own steps on bench
phases (`make plots`, which runs the model bench at tt):

![rate against signal](figures/rate.png)

One biphasic pulse into the electrode at tt, 10 and 30 uA (`make plots`, bench drv_balance on the
schematic):

![pulse into the electrode](figures/pulse.png)

The drawn core (`make layout-png`):

![vco_core layout](vco_core_layout.png)

## 8 Schematics

The figures below are generated from the schematics by `scripts/schematic_png.sh` (`make
schematic-png`).

The hold buffer is a folded-cascode OTA with a PMOS input pair, closed around an NMOS source follower:

![buf](figures/buf.png)

The VCO core holds the sampling capacitors with their switches, the window capacitor with its ramp
sources, CINT and the integrator's folded-cascode OTA with its NMOS input pair at VDARK:

![vco_core](figures/vco_core.png)

The comparators are auto-zeroed preamplifiers whose input capacitors take each threshold from VDD, VDARK
and VSS in P1 and OUT in P2, each followed by an output NOR gate:

![vco_cmp](figures/vco_cmp.png)

The driver mirrors IDRV into cascoded sinks and sources, scaled by ISEL, and its Zero switch shorts the
electrode to VMID:

![drv](figures/drv.png)

## 9 Open items

OPEN_ITEMS
