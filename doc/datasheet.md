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
| RSTB | VDD logic | global pixel reset, active low; the dark level of section 5.1 is given for a 1 us rising edge |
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

The table below gives the worst figure of each row of the specification over the three corners, and under
mismatch where the row asks for it. The figures come from the CI run named in the README's results section
(`signoff run signoff/pixel.toml` and `signoff run signoff/vco_core.toml` on a clean clone), except where the
Source column names a run outside CI. "Extracted" means the drawn vco_core's extracted netlist
(capacitance only) with every other block as its schematic.

| Parameter | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Whole channel, rate and phase-width error at about 0.9 V | at most 20 % | 3.47 % (tt), 1.69 % (slow), 2.93 % (fast) | tt | stand-in model, drawn core, outside CI (README section 3) |
| Full-scale rate, 100 Hz range, 1.0 V, two periods | 80 to 120 Hz | 103.09 Hz (tt), 102.56 Hz (slow), 103.63 Hz (fast) | all | extracted, kit's model, outside CI (make whole); slow with chgtol 1e-13 and xtrtol 14 ("Whole-VCO and whole-channel runs", section 2) |
| Range ratio of the step charge, 16 mismatch samples | 1.94 to 2.06 | 2.0084 | tt, sample 1 | extracted |
| Step nonlinearity, 0.1 to 1.0 V | at most 0.5 % | 0.037 % | slow | extracted |
| Average-rate INL, 100 Hz range | at most 1 % | 0.030 % | fast | model |
| Average-rate INL, 50 Hz range | at most 1 % | 0.030 % | slow | model |
| Model against transistors, full scale, 100 Hz range | at most 3 % | 0.16 % | fast | model and extracted, vco_cmp on OUT |
| Range below full scale within 10 % of the fit, 50 Hz range (stretch) | at least 34 dB | 38.7 dB | tt | model |
| Hold droop over 100 ms at 70 C, held at 0.3, 0.8 and 1.3 V | at most 10 mV | 0.091 mV | slow | schematic |
| Buffer phase margin | at least 55 deg | 66.3 deg | fast | schematic |
| Integrator phase margin | at least 55 deg | 89.0 deg | fast | extracted |
| Buffer error VIN - HOLD, 12 mismatch samples a corner | at most 10 mV | 2.66 mV (offset sigma 1.13 to 1.22 mV) | fast, sample 1 | schematic |
| Dark level VDARK - VIN, 12 mismatch samples a corner | at most 10 mV | 5.41 mV (sigma 1.84 to 1.95 mV) | fast, sample 9; RSTB and SMP edges 1 us, CPD 50 fF | schematic |
| Comparator decision error | at most 20 mV | 12.3 mV | fast | schematic |
| Charge imbalance before Zero, 10 and 30 uA | at most 3 % | 0.136 % | fast, 10 uA | schematic |
| Charge imbalance under mismatch, 72 runs | at most 3 % | 0.48 % (sigma 0.13 to 0.21 %) | fast, 10 uA, sample 12 | schematic |
| Electrode current peak over setting at each onset, 10 and 30 uA | at most 1.5 | 1.139 | tt, 30 uA | schematic |
| Electrode charge at power-up, VDDD late | at most 0.15 nC | 2.0e-5 nC | slow | schematic |
| VOK trip point on VDDD, mean and 3 sigma of 12 samples | 0.75 to 1.08 V | 0.757 V (fast) and 1.026 V (slow) | fast, slow | schematic |
| Electrode charge after a reset inside a pulse | at most 0.15 nC | 0.053 nC | slow | schematic, logic as gates |
| EVT during power-up and reset, full-scale light | at most 100 mV | 22.1 mV | fast | extracted |
| OUT and summing node while VDDD is late | at most 10 mV | 0.10 mV | fast | extracted |
| No event before the first sample after reset | 0 | 0 at every corner | all | extracted, kit's model |
| First event after a negative signal | at most 20 ms | 12.60 ms (tt), 11.30 ms (slow), 14.00 ms (fast) | fast | extracted, kit's model, gear, outside CI (make whole) |
| Quiescent current, VDD and VDDD | at most 16 uA | 13.07 uA | tt | stand-in model, CI (make standin-iq) |
| Least gap between phase pairs at the switch thresholds | at least 20 ns | 32.5 ns | fast | schematic |
| Sequencer bench mismatches, unknown outputs after reset | 0 | 0, 0 | | logic |
| Routed setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 999.5 ns, 0.122 ns | | stock OpenROAD flow |
| Detailed-routing violations | 0 | 0 | | stock OpenROAD flow |
| vco_core DRC, LVS | 0 errors, match | 0 errors, match | | drawn core |

The full-scale rate sits about 3 % above the ideal 99.9 Hz on the extracted core, because the sampling
array's wiring adds about 3 fF to CS,on (section 6). Stand-in figures come from a copy of the kit's PSP 103
with Newton voltage limiting, on which the whole channel runs to its end. On the kit's model as installed
the whole channel stops with its time step collapsed at an edge, so those rows stay open with a 'tool:'
reason (section 9).

### 5.1 Dark level and dark rate

A pixel with no light must hold VIN at VDARK, because a positive VDARK - VIN gives a dark rate of about
100 Hz per volt in the 100 Hz range. The dark level rests on matching in rstref, pix and buf, so it is judged
under mismatch. The bench dark_level runs bias, rstref, pix, sh and buf as in the channel through a reset, a
2 ms frame and a sample with RSTB and SMP driven through 1 kOhm with 1 us edges and CPD = 50 fF. A faster
RSTB edge leaves more of the reset switch's charge on PD and lowers VDARK - VIN, so the figures below hold
for that drive. The table below gives its samples at each corner and the dark rate computed from them by
`python3 -m pixel.dark`, with the share of pixels that fire taken from a normal law with the samples' mean
and sigma. The figures come from `make dark-mc` (60 samples a corner), run on 2026-12-23 on the work tree
that commit fec469f carries.

| Corner | Mean of VDARK - VIN | Sample sigma | Samples above zero | Pixels with a dark rate | Dark rate at +3 sigma |
|---|---|---|---|---|---|
| tt | -1.64 mV | 2.49 mV | 16 of 60 | 25.5 % | 0.58 Hz |
| slow | -1.83 mV | 2.36 mV | 15 of 60 | 22.0 % | 0.53 Hz |
| fast | -1.74 mV | 2.44 mV | 17 of 60 | 23.8 % | 0.56 Hz |

About a quarter of the pixels therefore fire in the dark, at up to about 0.6 Hz (one pulse in 1.7 s) at
3 sigma, against 3.7 Hz for the first circuit (12.3 mV of sigma). The follower on the photodiode carries the
largest share, 1.9 mV, because a larger follower adds capacitance to PD and costs full-scale signal (note
"Dark level under mismatch"). The sign-off row dark_level holds the worst of 12 samples a corner to 10 mV.
Its 12-sample sigma (1.86, 1.84 and 1.95 mV at tt, slow and fast) scatters by about a fifth of itself, so the
dark rate above is taken from the 60 samples.

### 5.2 Charge balance under mismatch

The cathodic current is IDRV mirrored by the sink units, and the anodic current is IDRV mirrored by the NMOS
copy and the PMOS diode into the source units, so the diode on IDRV cancels between the phases and the copy,
the diode and the two output rows set the imbalance under mismatch. Each of them is built of repeated unit
instances (ten units for the copy and the diode, ten or thirty for each output row), so each unit takes its
own mismatch draw. Nine of the ten copy units conduct only during the anodic phase, which keeps the rest
current at 1 uA.

The sign-off row imbalance_mc holds 12 samples a corner at each setting. A longer run outside CI,
`make drv-mc`, takes 50 samples at slow and 30 uA and sets the DC current ratio of the same seeds beside
them. The table below gives its figures, from the runs of 2026-12-23 on the driver of commit 66388fe
recorded in "Driver runs under mismatch and at the highest rate".

| Figure | Mean | Sample sigma | Worst |
|---|---|---|---|
| Imbalance of one pulse | -0.048 % | 0.185 % | -0.420 % |
| DC current ratio, anodic over cathodic, less one | +0.029 % | 0.185 % | +0.396 % |
| Transient's share (pulse less DC ratio) | -0.078 % | 0.0025 % | -0.083 % |

The mean plus three sigma is 0.60 %, below the 1 % that the design allows for mismatch. The transient adds a
nearly constant -0.078 %, because the anodic current ramps up more slowly than the cathodic one, and almost
nothing that depends on mismatch.

Each phase's current ramps up over about a microsecond, so the electrode current stays within 1.08 times the
setting at 10 uA and 1.14 times at 30 uA at every corner (row drv_edge, at most 1.5).

Zero lasts 1 ms, about 0.95 of the electrode's time constant, so part of each pulse's residual charge stays
on the electrode. `make drv-train` runs eight pulses back to back at the highest rate (476 Hz) at 30 uA and
reads the electrode's charge before each Zero. The table below gives the charge before the first and
the last of eight Zero phases at 30 uA, from `signoff sim signoff/drvsim.toml drv_train` on the driver of
commit 66388fe with the deck of commit e17ee48 (2026-12-24), and one mismatch sample run by drv-train's
sample step with the deck's earlier options.

| Corner | Before the first Zero | Before the eighth Zero (steady state) |
|---|---|---|
| tt | -0.0101 nC | -0.0158 nC |
| slow | -0.0122 nC | -0.0195 nC |
| fast | -0.0043 nC | -0.0065 nC |
| slow, sample 46 of drv-mc (imbalance -0.42 %) | -0.0660 nC | -0.108 nC |

The residual settles within about five pulses at about 1.6 times the first one, as the 0.37 of each
residual that Zero leaves predicts, and stays below 0.11 nC in the worst sample, about 0.7 % of a 15 nC
phase.

### 5.3 Model against the whole VCO

The transistor side of the agreement row is the drawn core's full-scale step over its window on bench
phases, with vco_cmp and its down shifters loading OUT as in the channel. It holds no vco_ctl, so the event
loop is checked by the whole VCO (bench vco_fs), which runs outside CI for its run time. The table below
gives the model's full-scale rate in the 100 Hz range beside both. The model and core figures come from the
model bench (`signoff sim signoff/pixel.toml model`, work tree of 2026-12-23 that commit d832da9 carries).
The vco_fs figures are the runs on the drawn core recorded in "Whole-VCO and whole-channel runs", section 2:
tt and fast with the deck's options, slow with chgtol 1e-13 and xtrtol 14.

| Corner | Model | Core steps with vco_cmp | Whole VCO (vco_fs) | Model against whole VCO |
|---|---|---|---|---|
| tt | 103.07 Hz | 102.95 Hz | 103.09 Hz | -0.02 % |
| slow | 102.52 Hz | 102.45 Hz | 102.56 Hz | -0.04 % |
| fast | 103.67 Hz | 103.51 Hz | 103.63 Hz | +0.04 % |

The model column is the model's rate with VIN driven from a source, as in vco_fs and in the agreement row
(fs100_core_model_hz). With the front end's pedestal, offset and droop (fs100_model_hz) it reads 103.13,
102.57 and 103.72 Hz. vco_fs counts whole clock cycles over two periods (193 to 195 cycles), so it resolves
the rate to about 0.5 %. The comparators take 0.006 to 0.020 fC a cycle from OUT, about 0.02 % of full scale.

## 6 Error budget

The model splits the full-scale error of the average rate in the 100 Hz range into the terms below, each
as a percentage of the ideal 99.9 Hz. Its parameters come from block simulations at each corner on the
extracted core (the model bench, CI run named in section 5).

| Term | 100 Hz, tt | 100 Hz, slow | 100 Hz, fast | 50 Hz, tt | 50 Hz, slow | 50 Hz, fast |
|---|---|---|---|---|---|---|
| Capacitor ratio CS to CW | 3.105 | 2.603 | 3.717 | 2.859 | 2.380 | 3.444 |
| Charge injection, comparators included | 0.084 | 0.008 | 0.081 | 0.024 | -0.032 | 0.014 |
| Integrator gain (OTA) | 0.017 | 0.018 | 0.018 | 0.017 | 0.018 | 0.018 |
| Window switches and OTA offset through CW | -0.011 | -0.007 | -0.015 | -0.011 | -0.007 | -0.015 |
| Buffer offset and hold pedestal | 0.054 | 0.052 | 0.048 | 0.054 | 0.052 | 0.048 |
| Droop over a 100 ms frame | 0.003 | -0.001 | -0.001 | 0.003 | -0.001 | -0.001 |
| Step nonlinearity at full scale | -0.026 | 0.000 | -0.027 | -0.008 | -0.008 | -0.009 |
| Sum | 3.231 | 2.675 | 3.825 | 2.942 | 2.402 | 3.501 |

The 50 Hz range's terms are given as a percentage of its own ideal 49.95 Hz.

The capacitor ratio dominates, above the 2 % that the plan's budget allowed for it. CS,on reads 103.2 fF at tt on the extracted core against 100 fF of MIM
units, because the wiring between the outer and inner plates of the sampling array adds about 3 fF, while
CW and CINT follow the corner's MIM capacitance together. The ratio, not the capacitance, sets the rate, so the term moves by
only 1.1 % from slow to fast. The nonlinearity of the average rate is small beside the limit of 1 %: the
INL over 0.1 to 1.0 V is at most 0.030 % in both ranges.

The noise of the sampled path is an estimate from .noise, since ngspice has no periodic noise analysis. At
tt the held sample carries 50 uV rms and the buffer's output 461 uV rms, which give a period jitter of
0.006 % at full scale and a rate error over one frame of 0.005 %.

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

The pixel holds the photodiode's reset switch and its source follower with a unit sink on NB:

![pix](figures/pix.png)

rstref resets the pixel to VDARK plus the VGS of a replica of the pixel's follower. Its current is a copy
of the pixel's own sink, turned round by a PMOS mirror, so the replica runs at the pixel's current:

![rstref](figures/rstref.png)

The hold buffer is a folded-cascode OTA with a PMOS input pair, closed around an NMOS source follower:

![buf](figures/buf.png)

The VCO core holds the sampling capacitors with their switches, the window capacitor with its ramp
sources, CINT and the integrator's folded-cascode OTA with its NMOS input pair at VDARK:

![vco_core](figures/vco_core.png)

The comparators are auto-zeroed preamplifiers whose input capacitors take each threshold from VDD, VDARK
and VSS in P1 and OUT in P2, each followed by an output NOR gate:

![vco_cmp](figures/vco_cmp.png)

The driver mirrors IDRV into cascoded sinks and sources of unit instances, scaled by ISEL. The anodic
copy is ten units into ten diode units, nine of which conduct only in the anodic phase. The output cascode
gates ramp from their own small sources, and the Zero switch shorts the electrode to VMID:

![drv](figures/drv.png)

## 9 Open items

Rows that stay open are listed in `signoff/pending`, each with its reason. They are:

- The whole-channel rows (main_tt, main_all) and the quiescent current (iq) on the kit's model. Its PSP 103
  has no Newton voltage limiting, and these decks stop with the time step collapsed below 1e-15 s at an
  edge. They run to their end on the stand-in, whose figures are given above and in the README.
- The full-scale rate under sign-off. On the kit's model vco_fs stopped at slow in three recorded attempts
  with its own options, and ran to its end there (102.56 Hz) only with looser step control that stops it
  at tt, so no one deck carries all three corners.
- The whole-VCO rows fs_100 and vco_recover, met at every corner outside CI. The whole VCO costs 65 to 160 s
  of CPU a simulated millisecond on the kit's model, too long for CI for all but vco_dark (row dark_start),
  which runs in CI with looser step control checked against the default.
- The up shifters' residual kicks of up to 0.17 V outside the rails, and the VCO power-up with a 20 us
  VDDD ramp, which stops on the kit's model and runs on the stand-in.
- A node of the clamp-high up shifters (ymid) without a DC path while VOK is low. Every row that holds
  the shifters is met, and the fix comes with the redrawn shifters.
- The lateral network and the seven-pixel cluster, and the drawn blocks with the channel's area and pitch,
  which are not built yet.
