vco_powerup: the VCO while VDD rises and VDDD comes 200 us late
* ----------------------------------------------------------------------------
* vco_powerup.sp  VCO held in reset through a late VDDD
* ----------------------------------------------------------------------------

.include $ROOT/build/netlist/vco_ctl_xspice.spice
.include $ROOT/build/netlist/pwrok.spice
.include $ROOT/spice/vco.spice

* Tolerances as in vco_fs, with abstol 1e-10 as in the chain, whose supply
* ramp stopped with the default 1e-12 A on source currents. This deck was not
* run without it.
.option reltol=1e-5 xtrtol=7 abstol=1e-10

* ---- Supplies and bias, VDDD 200 us late -------------------------------------
* VDDD rises in 1 us, as in the chain. With a 20 us rise the kit's model stops
* as the detector's output switches (234.9 us at tt), where the stand-in runs
* on with the same figures (note "VCO power-up: a slow VDDD ramp stalls").
vdd VDD 0 pwl(0 0 20u {vdd})
vdl VDDD 0 pwl(0 0 220u 0 221u {vddd})
vdk dk0 0 pwl(0 0 20u 1.3)
rdk dk0 VDARK 1k
* The bias currents start once VDD is up. An ideal source that ramps with VDD
* pulled PB 0.35 V below ground at 3 us, where the drawn core stopped.
ipb PB 0 pwl(0 0 20u 0 25u 0.5u)
xpb PB PB VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
inb VDD NB pwl(0 0 20u 0 25u 0.5u)
xnb NB NB 0 0 sg13_hv_nmos w=0.5u l=2u ng=1 m=1

* ---- Stimulus ------------------------------------------------------------------
* Full-scale light, the signal most ready to give an event. The clock and
* RSTN start once VDDD is up; VOK comes from the detector.
xok VDD 0 VDDD PB VOK pwrok
vin in0 0 pwl(0 0 20u 0.3)
rin in0 VIN 50k
vck ck0 0 pulse(0 {vddd} 250u 20n 20n 49.98u 100u)
rck ck0 CLK 1k
vrs rs0 0 pwl(0 0 300u 0 300.02u {vddd})
rrs rs0 RSTN 1k
vsm sm0 0 0
rsm sm0 SMP 1k
vrg rg0 0 pwl(0 0 20u {vdd})
rrg rg0 RNG 10k
cev EVT 0 10f

xvco VDD 0 VDDD VIN VDARK CLK RSTN SMP RNG VOK EVT OUT PB NB vco

* ---- Measurement ---------------------------------------------------------------
* While VDDD is late (40 to 220 us) the VOK-low state must hold the integrator
* cleared, with OUT and the summing node on VDARK. EVT must stay low through
* the ramp and the reset that follows.
.control
save v(EVT) v(OUT) v(xvco.SUM) v(VDARK) v(VOK) v(VDDD)
tran 0.1u 500u 0 1u
meas tran evt_max max v(EVT) from=0 to=500u
let out_dev = abs(v(OUT) - v(VDARK))
let sum_dev = abs(v(xvco.SUM) - v(VDARK))
meas tran out_dev_max max out_dev from=40u to=220u
meas tran sum_dev_max max sum_dev from=40u to=220u
meas tran vddd_at_vok find v(VDDD) when v(VOK)=1.5 rise=1
let evt_max_mv = 1000*evt_max
let out_late_mv = 1000*out_dev_max
let sum_late_mv = 1000*sum_dev_max
print evt_max_mv out_late_mv sum_late_mv vddd_at_vok
rusage time
.endc
.end
