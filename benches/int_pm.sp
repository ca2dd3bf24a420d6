int_pm: integrator OTA phase margin in the transfer phase
* ----------------------------------------------------------------------------
* int_pm.sp  Integrator loop gain opened at the OTA's inverting gate
* ----------------------------------------------------------------------------

.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5

* ---- Supplies and bias -------------------------------------------------------
vdd VDD 0 {vdd}
vdk dk0 0 1.3
rdk dk0 VDARK 1k
ipb PB 0 0.5u
xpb PB PB VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
inb VDD NB 0.5u
xnb NB NB 0 0 sg13_hv_nmos w=0.5u l=2u ng=1 m=1

* ---- Transfer phase held static ------------------------------------------------
* P2 and P2E closed in both ranges, the window plate on VDARK, CLR open. The
* comparators load OUT with their input capacitors.
vin in0 0 0.8
rin in0 VIN 50k
vp1  P1  0 0
vp1e P1E 0 0
vp2  P2  0 {vdd}
vp2e P2E 0 {vdd}
vb2  B2  0 {vdd}
vb2e B2E 0 {vdd}
vrb  RNGB 0 0
vwl  WL  0 0
vwh  WH  0 {vdd}
vclr CLR 0 0
cload OUT 0 0.4p

* ---- Loop opened at a gate -------------------------------------------------------
* The summing node drives the OTA's inverting input through the probe. The gate
* draws no current, so the voltage ratio is the loop gain.
vprobe INM SUM dc 0 ac 1
xcore VDD 0 VIN VDARK OUT SUM INM P1 P2 P1E P2E B2 B2E RNGB WL WH CLR PB NB vco_core

.control
ac dec 20 10 100meg
let tloop = -v(sum)/v(inm)
let gdb = db(tloop)
let ph = 180/pi*cph(tloop)
meas ac ugf_hz when gdb=0
meas ac ph_ugf find ph when gdb=0
meas ac gain_db find gdb at=10
let pm_deg = 180 + ph_ugf
print pm_deg ugf_hz gain_db
.endc
.end
