pwrok_trip  VDDD at which VOK rises
* ----------------------------------------------------------------------------
* pwrok_trip.sp  power-good trip point on a slow VDDD ramp
* ----------------------------------------------------------------------------

* ---- Supplies and bias -------------------------------------------------------
* VDD and the bias are up from the start. VDDD sits at 0 V for 50 us, so the
* operating point holds VOK low, then ramps to 1.32 V in 10 ms, slowly
* enough that VOK's delay moves the reading by less than a millivolt.
vdd   VDD  0 {vdd}
vddd  VDDD 0 pwl(0 0 50u 0 10.05m 1.32)
iref  IREF 0 1u
rref  IREF 0 100meg
cref  IREF 0 1p
vidrv IDRV 0 0.8

xbias VDD 0 IREF PB NB IDRV bias

* ---- Detector ---------------------------------------------------------------
* VOK drives the clamps of sixteen shifters across the channel: about 8 fF of
* gate each and 30 fF of wire.
xok   VDD 0 VDDD PB VOK pwrok
cvok  VOK 0 160f

* ---- Trip point --------------------------------------------------------------
* VOK is read against half of VDD. A VOK that is already high at 0 V of VDDD
* reads as a trip point of 0 V.
.control
tran 1u 10.05m 0 2u
let half = v(VOK)/v(VDD)
meas tran vok_start find half at=40u
meas tran trip_v find v(VDDD) when half=0.5 rise=last
if vok_start > 0.5
  let trip_v = 0
end
print trip_v
.endc
.end
