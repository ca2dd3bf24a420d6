* iq  quiescent supply current of the whole channel
* ----------------------------------------------------------------------------
* iq.sp  dark channel, supply current after the first sample
* ----------------------------------------------------------------------------
.include $ROOT/build/netlist/seq_xspice.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/pixel_channel.spice

* ---- Supplies and references -------------------------------------------------
* Everything ramps up from zero in 5 us, so the operating point is trivial and
* every latch settles through its own power-up path.
vdd    VDD    0 pwl(0 0 5u {vdd})
vddd   VDDD   0 pwl(0 0 5u {vddd})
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
* The junction clamps PD once the light has drained it, as a real diode does
cpd    PD     0 46f
xpdj   0      PD dantenna w=2u l=2u

* ---- Frame ---------------------------------------------------------------------
* The previous frame's sample tracks during the pixel reset, so the hold node
* starts with an operating point. RSTN rises after that sample, and the VCO
* stays cleared until the end of the next one.
vrstb  RSTBS  0 pwl(0 0 20u 0 21u {vdd})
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

.option method=gear
.tran 1u 3.5m 0 5u

* ---- Average over whole clock cycles after the sample ---------------------------
* The sequencer's gates are logic here, so only its port buffers draw from VDDD.
.meas tran i_vdd   avg i(vdd)  from=2.5m to=3.5m
.meas tran i_vddd  avg i(vddd) from=2.5m to=3.5m
.meas tran iq_ua   param='-(i_vdd+i_vddd)*1e6'
.end
