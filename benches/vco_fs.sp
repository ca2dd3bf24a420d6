vco_fs: full-scale rate, 100 Hz range, mean of two periods
* ----------------------------------------------------------------------------
* vco_fs.sp  VCO full-scale frequency at 1.0 V signal
* ----------------------------------------------------------------------------

.include $ROOT/build/netlist/vco_ctl_xspice.spice
.include $ROOT/spice/vco.spice

* The rate is the ratio of a 10 mV step to a 1.0 V window, and the solver's
* charge error per cycle grows with reltol. At reltol 1e-4 this deck stopped at
* 24.4 ms on the kit's model (NaN), and vco_dark at 1.55 ms; at 1e-5 vco_dark
* runs to its end. ngspice cuts trtol to 1 beside XSPICE devices, which
* triples the time steps at every clock edge; xtrtol restores the default 7.
* chgtol 1e-13 with xtrtol 14, as in vco_dark, carried this deck to its end at
* slow (102.56 Hz), where the options below stop it, but stopped it at tt at
* 1.60 ms (document "Whole-VCO and whole-channel runs", section 2).
.option reltol=1e-5 xtrtol=7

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
* 1.0 V signal from the buffer, about 50 kOhm at its output. CLK starts high
* (P1), where every comparator input is auto-zeroed at the operating point.
* VOK rises at 5 us: the operating point is the shifters' clamped reset state,
* which converges where the released latches do not.
vok ok0 0 pwl(0 0 5u 0 6u {vdd})
rok ok0 VOK 1k
vin in0 0 0.3
rin in0 VIN 50k
vck ck0 0 pulse({vddd} 0 50u 20n 20n 49.98u 100u)
rck ck0 CLK 1k
vrs rs0 0 pwl(0 0 30u 0 30.02u {vddd})
rrs rs0 RSTN 1k
vsm sm0 0 pwl(0 0 100u 0 101u {vdd} 120u {vdd} 121u 0)
rsm sm0 SMP 1k
vrg rg0 0 {vdd}
rrg rg0 RNG 10k
cev EVT 0 10f

xvco VDD 0 VDDD VIN VDARK CLK RSTN SMP RNG VOK EVT OUT PB NB vco

* ---- Measurement ---------------------------------------------------------------
* The window is read across the first event: OUT 45 us into P1 a cycle before
* the decision and a cycle after the window, less the two steps between.
.control
save v(EVT) v(OUT) v(xvco.SUM) v(VDARK) v(VDDD)
tran 0.1u 33m 0 1u
meas tran vddd_v find v(VDDD) at=1u
let vth = vddd_v/2
meas tran t1 when v(EVT)=$&vth rise=1
meas tran t3 when v(EVT)=$&vth rise=3
let f_hz = 2/(t3 - t1)
let ta = t1 - 155e-6
let tb = t1 - 55e-6
let tc = t1 + 145e-6
meas tran oa find v(OUT) at=$&ta
meas tran ob find v(OUT) at=$&tb
meas tran oc find v(OUT) at=$&tc
let step_mv = 1000*(ob - oa)
let window_mv = 1000*(oc - ob) - 2*step_mv
let f_pred_hz = 1e4*step_mv/abs(window_mv)
meas tran out_max max v(OUT) from=0.5m to=33m
let exc = v(xvco.SUM) - v(VDARK)
meas tran exc_max max exc from=0.5m to=33m
meas tran exc_min min exc from=0.5m to=33m
let sum_exc_mv = 1000*max(exc_max, -exc_min)
print f_hz step_mv window_mv f_pred_hz out_max sum_exc_mv
.endc
.end
