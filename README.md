# kakapo-pixel

kakapo-pixel is IHP SG13G2 IP for an epiretinal prosthesis: one stimulating pixel channel. A photodiode's
integrated charge is sampled and held, a switched-capacitor VCO turns the held signal into an event rate
that follows brightness linearly up to 100 Hz (two ranges, about 50 and 100 Hz, selected by a second equal
sampling capacitor), and a SystemVerilog sequencer makes each event a charge-balanced biphasic pulse of
10 or 30 uA into 10 kOhm and 100 nF.

```
 IPH + CPD                 VDARK                                            IREF 1 uA
    |                        |                                                  |
  [pix]-OUT->[sh]-HOLD->[buf]-VIN->[vco_core]-OUT->[vco_cmp]-HI,LO->[vco_ctl]-EVTH->[lvldn]-EVT->[seq]
 [rstref]   [bias] NB, PB, IDRV   [pwrok] VOK   [lvlup] x4   [drv]-ELEC-> 10 kOhm + 100 nF -> VMID
```

## 1 Status

The project holds its build, test and sign-off frame, the sequencer RTL with its self-checking Icarus
testbench (rows seq_bench and seq_reset met), and the pulse measurement code. No analog block exists yet,
so every other row of the specification stands in `signoff/pending` with that reason. The last
`signoff run` on this tree ended in SIGNOFF OPEN, with seq_bench and seq_reset met, the planted logic fault
caught, and every other specification row open. The table of
results will be filled from signoff's spec table once the blocks exist.

## 2 Commands

The main job, the whole channel at the typical corner, is not built yet. The tests and the sign-off run
with:

    bash .ci/run

`make test` runs the Python tests alone.

## 3 Tools

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice, xschem,
Yosys, Icarus Verilog and the IHP SG13G2 kit under `PDK_ROOT`. The last line of `signoff run` gives the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending
list.
