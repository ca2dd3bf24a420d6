* chain  whole channel from photodiode to electrode
* ----------------------------------------------------------------------------
* chain.sp  one frame of light, two events and the second pulse
* ----------------------------------------------------------------------------
.include $ROOT/build/netlist/seq_xspice.spice
.include $ROOT/build/netlist/vco_ctl_xspice.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/pixel_channel.spice

.param light = 31p

* ---- Supplies and references -------------------------------------------------
* VDD and the references ramp up in 5 us with every reset held, and VDDD
* follows at 10 us, so every up shifter comes up clamped until VOK rises.
* With VDD up at t = 0 the operating point converged, but the run then
* stopped on NaN as VOK rose with VDDD's ramp.
vdd    VDD    0 pwl(0 0 5u {vdd})
vddd   VDDD   0 pwl(0 0 10u 0 11u {vddd})
vdark  VDARKS 0 pwl(0 0 5u 1.3)
rdark  VDARKS VDARK 1k
iref   IREF   0 pwl(0 0 5u 1u)
rref   IREF   0 100meg
cref   IREF   0 1p
vmid   VMIDS  0 pwl(0 0 5u {vdd/2})
rmid   VMIDS  VMID 100

* ---- Static selects ------------------------------------------------------------
vrng   RNGS   0 pwl(0 0 5u {vdd})
rrng   RNGS   RNG 10k
visel  ISELS  0 pwl(0 0 5u {vdd})
risel  ISELS  ISEL 10k

* ---- Photodiode ----------------------------------------------------------------
* About 0.9 V of signal after 2 ms of integration
* No junction model beside CPD: the kit's dantenna of 4 um2 drew over
* 100 pA at 1 to 2.3 V of reverse bias, four times the light. The next
* frame's reset holds PD from 2.09 ms on, so it never leaves the rails.
cpd    PD     0 46f
iph    PD     0 {light}

* ---- Frame ---------------------------------------------------------------------
* The previous frame's sample tracks during the pixel reset, so the hold node
* starts with an operating point. RSTN rises after that sample, and the VCO
* stays cleared until the end of the next one.
vrstb  RSTBS  0 pwl(0 0 20u 0 21u {vdd} 2090u {vdd} 2091u 0)
rrstb  RSTBS  RSTB 1k
vsmp   SMPS   0 pwl(0 0 5u {vdd} 10u {vdd} 11u 0 2020u 0 2021u {vdd} 2040u {vdd} 2041u 0)
rsmp   SMPS   SMP 1k
vrstn  RSTNS  0 pwl(0 0 30u 0 30.02u {vddd})
rrstn  RSTNS  RSTN 1k
vclk   CLKS   0 pulse(0 {vddd} 50u 20n 20n 49.98u 100u)
rclk   CLKS   CLK 1k

* ---- Channel and electrode ----------------------------------------------------
xch    VDD 0 VDDD PD RSTB SMP VDARK IREF CLK RSTN RNG ISEL ELEC VMID EVT pixel_channel
cevt   EVT    0 10f
relec  ELEC   ELECR 10k
celec  ELECR  ELECM 100n
velec  ELECM  VMID 0

* The rate rests on a 10 mV step a cycle, and the solver's charge error grows
* with reltol: at 1e-4 the whole VCO stopped on NaN at 24.4 ms. ngspice cuts
* trtol to 1 beside XSPICE devices; xtrtol restores the default 7. abstol
* 1e-10: once an edge forces steps under 1e-15 s, the electrode's 100 nF makes
* the default 1e-12 A on source currents unreachable and the step collapses
* (note "Whole channel: the time step collapses at edges"); this deck reads node voltages
* only, which keep vntol.
.option reltol=1e-5 xtrtol=7 abstol=1e-10
.tran 1u 28m 0 1u

* Nominal supplies for the traces: the supplies start at 0 V, so the traces
* divide by these, not by the supply vectors
.csparam vdd_nom = {vdd}
.csparam vddd_nom = {vddd}

.control
save v(vdark) v(xch.hold) v(evt) v(vddd) v(vdd) v(xch.cathh) v(xch.anodh) v(xch.zeroh)
+    v(xch.vcoout) i(velec)
run
rusage time

* Trace for the measurement
let signal = v(vdark) - v(xch.hold)
let evt = v(evt) / vddd_nom
let cath = v(xch.cathh) / vdd_nom
let anod = v(xch.anodh) / vdd_nom
let zero = v(xch.zeroh) / vdd_nom
set wr_singlescale
set wr_vecnames
wrdata chain.txt signal evt cath anod zero
.endc
.end
