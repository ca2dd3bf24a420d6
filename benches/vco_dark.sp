vco_dark: events before the first sample at a dark power-up
* ----------------------------------------------------------------------------
* vco_dark.sp  empty hold capacitor until the first sample
* ----------------------------------------------------------------------------

.include $ROOT/build/netlist/vco_ctl_xspice.spice
.include $ROOT/spice/vco.spice

* reltol 1e-5: at 1e-4 this deck stopped at 1.55 ms on the kit's model (NaN at
* a P2 edge). The charge of the logic's and switches' small nodes sets the step
* at each clock edge: chgtol 1e-13 (default 1e-14) and xtrtol 14 (trtol beside
* the XSPICE logic, default 7) cut the time points by 57 % and moved the
* integrator's step per cycle by under 0.7 uV of 10.1 mV against the default
* (note "Whole VCO: where the run time goes", section 6). This deck then runs
* at every corner in 12 to 18 min, where it took 25 to 37 and stopped at slow
* on the drawn core. The same options stop vco_fs and vco_recover at tt within
* 2 ms, so those decks keep xtrtol 7 and the default chgtol.
.option reltol=1e-5 xtrtol=14 chgtol=1e-13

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
* The hold capacitor is empty, so the buffer gives about 0.15 V, 1.15 V of
* signal. The first sample ends at 10.02 ms; CLR must hold until then. VOK
* rises at 5 us from the shifters' clamped reset state.
vok ok0 0 pwl(0 0 5u 0 6u {vdd})
rok ok0 VOK 1k
vin in0 0 0.15
rin in0 VIN 50k
vck ck0 0 pulse({vddd} 0 50u 20n 20n 49.98u 100u)
rck ck0 CLK 1k
vrs rs0 0 pwl(0 0 100u 0 100.02u {vddd})
rrs rs0 RSTN 1k
vsm sm0 0 pwl(0 0 10m 0 10.001m {vdd} 10.02m {vdd} 10.021m 0)
rsm sm0 SMP 1k
vrg rg0 0 {vdd}
rrg rg0 RNG 10k
cev EVT 0 10f

xvco VDD 0 VDDD VIN VDARK CLK RSTN SMP RNG VOK EVT OUT PB NB vco

* ---- Measurement ---------------------------------------------------------------
* early is 1 if EVT rises above half VDDD at any time before the sample ends.
.control
save v(EVT) v(OUT) v(VDDD)
tran 0.1u 10.5m 0 1u
meas tran vddd_v find v(VDDD) at=1u
meas tran evt_max max v(EVT) from=0 to=10.02m
meas tran out_max max v(OUT) from=0 to=10.02m
meas tran out_end find v(OUT) at=10.45m
let early = 0
if evt_max > vddd_v/2
  let early = 1
end
let evt_max_mv = 1000*evt_max
print early evt_max_mv out_max out_end
.endc
.end
