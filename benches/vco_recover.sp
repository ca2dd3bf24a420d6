vco_recover: first event after a slightly negative signal
* ----------------------------------------------------------------------------
* vco_recover.sp  OUT held near VLO, then full scale
* ----------------------------------------------------------------------------

.include $ROOT/build/netlist/vco_ctl_xspice.spice
.include $ROOT/spice/vco.spice

* reltol 1e-5: at reltol 1e-4 vco_dark stopped at 1.55 ms on the kit's model
* (NaN at a P2 edge), and at 1e-5 it runs past it. xtrtol restores trtol beside
* the XSPICE logic. Gear integration: with the trapezoidal rule this deck
* stopped at slow on the drawn core (5.40 ms), also with abstol 1e-10 (2.70 ms)
* or chgtol 1e-13 and xtrtol 14 (7.10 ms), which both stop tt as well; with gear
* it runs to its end at tt, slow and fast with the same figures as the
* trapezoidal runs at tt and fast (note "Whole VCO at slow: the step collapses
* in vco_fs and vco_recover").
.option reltol=1e-5 xtrtol=7 method=gear

* ---- Supplies and bias -------------------------------------------------------
vdd VDD 0 {vdd}
vdl VDDD 0 {vddd}
vdk dk0 0 1.3
rdk dk0 VDARK 1k
ipb PB 0 0.5u
xpb PB PB VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
inb VDD NB 0.5u
xnb NB NB 0 0 sg13_hv_nmos w=0.5u l=2u ng=1 m=1

* ---- Stimulus ------------------------------------------------------------------
* 0.3 V of negative signal walks OUT from VDARK to just above VLO in 10 ms,
* then 5 mV of negative signal holds it there, and full scale starts at 12 ms.
* VOK rises at 5 us from the shifters' clamped reset state.
vok ok0 0 pwl(0 0 5u 0 6u {vdd})
rok ok0 VOK 1k
vin in0 0 pwl(0 1.6 10m 1.6 10.001m 1.305 12m 1.305 12.001m 0.3)
rin in0 VIN 50k
vck ck0 0 pulse({vddd} 0 50u 20n 20n 49.98u 100u)
rck ck0 CLK 1k
vrs rs0 0 pwl(0 0 30u 0 30.02u {vddd})
rrs rs0 RSTN 1k
vsm sm0 0 pwl(0 0 60u 0 61u {vdd} 80u {vdd} 81u 0)
rsm sm0 SMP 1k
vrg rg0 0 {vdd}
rrg rg0 RNG 10k
cev EVT 0 10f

xvco VDD 0 VDDD VIN VDARK CLK RSTN SMP RNG VOK EVT OUT PB NB vco

* ---- Measurement ---------------------------------------------------------------
* An event before full scale comes out as a negative time, which fails.
.control
save v(EVT) v(OUT) v(VDDD)
tran 0.1u 28m 0 1u
meas tran vddd_v find v(VDDD) at=1u
let vth = vddd_v/2
meas tran out_low min v(OUT) from=10m to=12m
meas tran t_event when v(EVT)=$&vth rise=1
let t_ms = (t_event - 12e-3)*1000
print out_low t_ms
.endc
.end
