int_pm: integrator OTA phase margin in a transfer and in a window cycle
* ----------------------------------------------------------------------------
* int_pm.sp  Integrator loop gain opened at the OTA's inverting gate
* ----------------------------------------------------------------------------

* ---- Supplies and bias -------------------------------------------------------
vdd VDD 0 {vdd}
vdk dk0 0 1.3
rdk dk0 VDARK 1k
ipb PB 0 0.5u
xpb PB PB VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
inb VDD NB 0.5u
xnb NB NB 0 0 sg13_hv_nmos w=0.5u l=2u ng=1 m=1

* ---- Phases held static --------------------------------------------------------
* P2 with both sampling capacitors on, CLR open. The transfer copy keeps CW
* on VDARK (feedback factor about 0.98); the window copy has CW's inner plate
* on the summing node and its outer plate on VDARK (about 0.56).
vhi ON 0 {vdd}
vlo OFF 0 0
vin in0 0 0.8
rin in0 VIN 50k

* ---- Loops opened at a gate ------------------------------------------------------
* The summing node drives the OTA's inverting input through the probe. The gate
* draws no current, so the voltage ratio is the loop gain.
vpt INMT SUMT dc 0 ac 1
xcoret VDD 0 VIN VDARK OUTT SUMT INMT OFF ON OFF ON OFF ON OFF ON
+      ON OFF ON OFF OFF PB NB vco_core
cloadt OUTT 0 0.4p
* An integrator has no DC level of its own. 1 GOhm across CINT sets the
* operating point without a transient start; its pole is at 16 Hz.
rdct OUTT SUMT 1g

vpw INMW SUMW dc 0 ac 1
xcorew VDD 0 VIN VDARK OUTW SUMW INMW OFF ON OFF ON OFF ON OFF ON
+      OFF ON ON OFF OFF PB NB vco_core
cloadw OUTW 0 0.4p
rdcw OUTW SUMW 1g

.control
ac dec 20 10 100meg
let tt = -v(sumt)/v(inmt)
let tw = -v(sumw)/v(inmw)
let gt = db(tt)
let gw = db(tw)
let pt = 180/pi*cph(tt)
let pw = 180/pi*cph(tw)
meas ac ugf_transfer_hz when gt=0
meas ac ph_t find pt when gt=0
meas ac gain_db find gt at=10
meas ac ugf_window_hz when gw=0
meas ac ph_w find pw when gw=0
let pm_transfer_deg = 180 + ph_t
let pm_window_deg = 180 + ph_w
let pm_deg = pm_transfer_deg
if pm_window_deg < pm_deg
  let pm_deg = pm_window_deg
end
print pm_deg pm_transfer_deg pm_window_deg gain_db
.endc
.end
