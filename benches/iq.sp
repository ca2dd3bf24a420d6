* iq  quiescent supply current of the whole channel
* ----------------------------------------------------------------------------
* iq.sp  dark channel, supply current after the first sample
* ----------------------------------------------------------------------------
.include $ROOT/build/netlist/seq_xspice.spice
.include $ROOT/build/netlist/vco_ctl_xspice.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/pixel_channel.spice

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
* Dark, so no event comes and the driver idles
* No junction model beside CPD: the kit's dantenna of 4 um2 drew over
* 100 pA at 1 to 2.3 V of reverse bias, four times the light. The next
* frame's reset holds PD from 2.09 ms on, so it never leaves the rails.
cpd    PD     0 46f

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
* (note "Whole channel: the time step collapses at edges"); the supply currents read here
* are microamperes.
.option reltol=1e-5 xtrtol=7 abstol=1e-10
.tran 1u 3.5m 0 1u

* ---- Average over whole clock cycles after the sample ---------------------------
* The sequencer's gates are logic here, so only its port buffers draw from VDDD.
.meas tran i_vdd   avg i(vdd)  from=2.5m to=3.5m
.meas tran i_vddd  avg i(vddd) from=2.5m to=3.5m
.meas tran iq_ua   param='-(i_vdd+i_vddd)*1e6'
.end
