* buf_dc  buffer error over the held range
* ----------------------------------------------------------------------------
* buf_dc.sp  buffer DC error, HOLD swept 0.3 to 1.3 V
* ----------------------------------------------------------------------------

* ---- Supplies and reference ------------------------------------------------
vdd   VDD  0 {vdd}
vss   VSS  0 0
iref  IREF 0 1u
rref  IREF 0 100meg
cref  IREF 0 1p
vidrv IDRV 0 0.8

xbias VDD VSS IREF PB NB IDRV bias

* ---- Buffer, loaded as in the channel --------------------------------------
* The hold capacitor is bypassed by the source on HOLD; the sample-and-hold
* stays in hold so its GUARD switch loads the output.
vhold HOLD 0 0.8
xbuf  VDD VSS HOLD VIN PB NB buf
xsh   VDD VSS PIX HOLD VIN SMP sh
vpix  PIX  0 0.8
vsmp  SMPS 0 0
rsmp  SMPS SMP 1k
cvco  VIN  0 100f

* The error is a few tenths of a mV, under the default relative tolerance of
* 1e-3 on HOLD, so the tolerance is tightened tenfold.
.option reltol=1e-4
.dc vhold 0.3 1.3 0.01
.meas dc err_max max par('abs(v(VIN)-v(HOLD))')
.meas dc err_mv param='err_max*1000'

* Signed offset at mid-range, for the sample sigma under mismatch
.meas dc offset_v find par('v(VIN)-v(HOLD)') at=0.8
.meas dc offset_mv param='offset_v*1000'

.end
