* sh_droop  hold droop over 100 ms
* ----------------------------------------------------------------------------
* sh_droop.sp  hold droop at full light, mid-scale and dark, buffer guarding
* ----------------------------------------------------------------------------

* ---- Supplies and reference ------------------------------------------------
vdd   VDD  0 {vdd}
vss   VSS  0 0
iref  IREF 0 1u
rref  IREF 0 100meg
cref  IREF 0 1p
vidrv IDRV 0 0.8

xbias VDD VSS IREF PB NB IDRV bias

* ---- Sample control ---------------------------------------------------------
* The switch tracks from t = 0, which gives the hold nodes an operating point.
* SMP falls at 20 us with a 1 us edge through 1 kOhm.
vsmp  SMPS 0 pwl(0 {vdd} 20u {vdd} 21u 0)
rsmp  SMPS SMP 1k

* ---- Mid-scale channel ------------------------------------------------------
* The pixel output is stood in for by a source behind the follower's output
* resistance.
vmid  PIXM 0 0.8
rmid  PIXM INM 50k
xshm  VDD VSS INM HOLDM VINM SMP sh
xbufm VDD VSS HOLDM VINM PB NB buf
cvcom VINM 0 100f

* ---- Full-light channel -----------------------------------------------------
* 0.3 V held: the off switches' gates sit only 0.3 V below their channels, the
* weakest turn-off of the three levels.
vfull PIXF 0 0.3
rfull PIXF INF 50k
xshf  VDD VSS INF HOLDF VINF SMP sh
xbuff VDD VSS HOLDF VINF PB NB buf
cvcof VINF 0 100f

* ---- Dark channel -----------------------------------------------------------
vdark PIXD 0 1.3
rdark PIXD IND 50k
xshd  VDD VSS IND HOLDD VIND SMP sh
xbufd VDD VSS HOLDD VIND PB NB buf
cvcod VIND 0 100f

* ---- Droop from 29 us after the switch opens to 100 ms later ----------------
* The droop is a fraction of a mV, well under the default relative tolerance
* of 1e-3 on a 1.3 V node, so the tolerance is tightened tenfold.
.option reltol=1e-4
.tran 10u 100.05m 0 1m
.meas tran full_start find v(HOLDF) at=50u
.meas tran full_end   find v(HOLDF) at=100.05m
.meas tran mid_start  find v(HOLDM) at=50u
.meas tran mid_end    find v(HOLDM) at=100.05m
.meas tran dark_start find v(HOLDD) at=50u
.meas tran dark_end   find v(HOLDD) at=100.05m
.meas tran droop_mv param='max(abs(full_end-full_start), max(abs(mid_end-mid_start), abs(dark_end-dark_start)))*1000'
.end
