vco_fs: full-scale rate, 100 Hz range, mean of two periods
* ----------------------------------------------------------------------------
* vco_fs.sp  VCO full-scale frequency at 1.0 V signal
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
* 1.0 V signal from the buffer, about 50 kOhm at its output
vin in0 0 0.3
rin in0 VIN 50k
vck ck0 0 pulse(0 {vdd} 100u 20n 20n 49.98u 100u)
rck ck0 CLKH 1k
vrs rs0 0 pwl(0 0 50u 0 51u {vdd})
rrs rs0 RSTH 1k
vsm sm0 0 pwl(0 0 100u 0 101u {vdd} 120u {vdd} 121u 0)
rsm sm0 SMP 1k
vrg rg0 0 {vdd}
rrg rg0 RNG 10k
cev EVTH 0 10f

xvco VDD 0 VIN VDARK CLKH RSTH SMP RNG EVTH OUT PB NB vco

* ---- Measurement ---------------------------------------------------------------
.tran 1u 33m 0 10u
.save v(EVTH) v(OUT)
.meas tran t1 when v(EVTH)='vdd/2' rise=1
.meas tran t3 when v(EVTH)='vdd/2' rise=3
.meas tran f_hz param='2/(t3-t1)'
.end
