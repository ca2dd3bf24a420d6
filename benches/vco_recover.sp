vco_recover: first event after a slightly negative signal
* ----------------------------------------------------------------------------
* vco_recover.sp  reverse window holds OUT above VLO, then full scale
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
* 0.3 V of negative signal walks OUT from VDARK to just above VLO in 10 ms,
* then 5 mV of negative signal holds it there, and full scale starts at 12 ms.
vin in0 0 pwl(0 1.6 10m 1.6 10.001m 1.305 12m 1.305 12.001m 0.3)
rin in0 VIN 50k
vck ck0 0 pulse(0 {vdd} 100u 20n 20n 49.98u 100u)
rck ck0 CLKH 1k
vrs rs0 0 pwl(0 0 50u 0 51u {vdd})
rrs rs0 RSTH 1k
vsm sm0 0 pwl(0 0 60u 0 61u {vdd} 80u {vdd} 81u 0)
rsm sm0 SMP 1k
vrg rg0 0 {vdd}
rrg rg0 RNG 10k
cev EVTH 0 10f

xvco VDD 0 VIN VDARK CLKH RSTH SMP RNG EVTH OUT PB NB vco

* ---- Measurement ---------------------------------------------------------------
* An event before full scale comes out as a negative time, which fails.
.tran 1u 34m 0 10u
.save v(EVTH) v(OUT)
.meas tran out_low  min v(OUT) from=10m to=12m
.meas tran t_event  when v(EVTH)='vdd/2' rise=1
.meas tran t_ms     param='(t_event-12m)*1000'
.end
