vco_dark: events before the first sample at a dark power-up
* ----------------------------------------------------------------------------
* vco_dark.sp  empty hold capacitor until the first sample
* ----------------------------------------------------------------------------

.include $ROOT/spice/vco.spice

* ---- Supplies and bias -------------------------------------------------------
vdd VDD 0 {vdd}
vdk dk0 0 1.3
rdk dk0 VDARK 1k
ipb PB 0 0.5u
xpb PB PB VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
inb VDD NB 0.5u
xnb NB NB 0 0 sg13_hv_nmos w=0.5u l=2u ng=1 m=1

* ---- Stimulus ------------------------------------------------------------------
* The hold capacitor is empty, so the buffer gives about 0.15 V, 1.15 V of
* signal. The first sample ends at 10.02 ms.
vin in0 0 0.15
rin in0 VIN 50k
vck ck0 0 pulse(0 {vdd} 100u 20n 20n 49.98u 100u)
rck ck0 CLKH 1k
vrs rs0 0 pwl(0 0 100u 0 101u {vdd})
rrs rs0 RSTH 1k
vsm sm0 0 pwl(0 0 10m 0 10.001m {vdd} 10.02m {vdd} 10.021m 0)
rsm sm0 SMP 1k
vrg rg0 0 {vdd}
rrg rg0 RNG 10k
cev EVTH 0 10f

xvco VDD 0 VIN VDARK CLKH RSTH SMP RNG EVTH OUT PB NB vco

* ---- Measurement ---------------------------------------------------------------
.tran 1u 20m 0 10u
.save v(EVTH) v(OUT)
.meas tran t_first  when v(EVTH)='vdd/2' rise=1
.meas tran t_ms     param='t_first*1000'
.meas tran early    param='t_first < 10.02m ? 1 : 0'
.end
