* buf_pm  buffer loop gain and phase margin
* ----------------------------------------------------------------------------
* buf_pm.sp  buffer phase margin at HOLD = 0.3 and 1.3 V
* ----------------------------------------------------------------------------

* ---- Supplies and reference ------------------------------------------------
vdd   VDD  0 {vdd}
vss   VSS  0 0
iref  IREF 0 1u
rref  IREF 0 100meg
cref  IREF 0 1p
vidrv IDRV 0 0.8

xbias VDD VSS IREF PB NB IDRV bias

* ---- Open copy --------------------------------------------------------------
* The follower source is also the inverting input inside the cell, so this
* copy's loop is broken by 1 F on OUT. The loop still sets its DC point, and
* gate/HOPEN is the amplifier's gain with the inverting input held.
vhopen HOPEN 0 0.3 ac 1
xopen  VDD VSS HOPEN OPEN PB NB buf
cbreak OPEN  0 1

* ---- Closed copy, loaded as in the channel --------------------------------
* VIN/gate of this copy is the follower with its real load, the sampling
* capacitance of the VCO and the guard switch of the sample-and-hold. The loop
* gain is the product of the two ratios.
vhold  HOLD 0 0.3 ac 1
xbuf   VDD VSS HOLD VIN PB NB buf
xsh    VDD VSS PIX HOLD VIN SMP sh
vpix   PIX  0 0.8
vsmp   SMPS 0 0
rsmp   SMPS SMP 1k
cvco   VIN  0 100f

* ---- Loop gain at both ends of the range -----------------------------------
.control
let pm_min = 360
foreach level 0.3 1.3
  alter vhopen dc=$level
  alter vhold dc=$level
  ac dec 50 10 1g
  let loop = v(xopen.gate)/v(hopen) * v(vin)/v(xbuf.gate)
  let loop_db = db(loop)
  let loop_deg = cph(loop)*180/pi
  meas ac unity_hz when loop_db=0
  meas ac unity_deg find loop_deg at=unity_hz
  let margin = 180 + unity_deg
  echo "hold $level V: unity $&unity_hz Hz, margin $&margin deg"
  if margin < pm_min
    let pm_min = margin
  end
end
echo "pm_deg = $&pm_min"
.endc
.end
