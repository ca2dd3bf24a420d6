* dark_level  held dark level of a pixel with no light
* ----------------------------------------------------------------------------
* dark_level.sp  dark pixel through one frame to the buffer output
* ----------------------------------------------------------------------------

* ---- Supplies and references -----------------------------------------------
vdd    VDD    0 {vdd}
vss    VSS    0 0
iref   IREF   0 1u
rref   IREF   0 100meg
cref   IREF   0 1p
vidrv  IDRV   0 0.8
vdark  VDARKS 0 1.3
rdark  VDARKS VDARK 1k

* ---- Front end, connected as in the channel ---------------------------------
xbias   VDD VSS IREF PB NB IDRV          bias
xrstref VDD VSS VDARK VRST NB            rstref
xpix    VDD VSS PD PIXOUT VRST RSTB NB   pix
xsh     VDD VSS PIXOUT HOLD VIN SMP      sh
xbuf    VDD VSS HOLD VIN PB NB           buf

* ---- Loads ------------------------------------------------------------------
* The channel's wire estimates, and the VCO's sampling capacitance on VIN
xwpb    PB     VSS cparasitic c=30f
xwnb    NB     VSS cparasitic c=30f
xwvrst  VRST   VSS cparasitic c=10f
xwpix   PIXOUT VSS cparasitic c=10f
xwvin   VIN    VSS cparasitic c=20f
cvco    VIN    0   100f

* ---- Photodiode -------------------------------------------------------------
* No light source: PD keeps only the leakage of the devices on it. The kit's
* junction diode of photodiode size leaks more than full light, so none is
* placed beside CPD.
cpd    PD     0 50f

* ---- Frame ------------------------------------------------------------------
* Reset for 20 us, 2 ms of integration, then a 20 us sample. The previous
* frame's sample tracks at the start, so the hold nodes have an operating
* point. Edges are 1 us through 1 kOhm.
vrstb  RSTBS  0 pwl(0 0 20u 0 21u {vdd})
rrstb  RSTBS  RSTB 1k
vsmp   SMPS   0 pwl(0 {vdd} 10u {vdd} 11u 0 2021u 0 2022u {vdd} 2041u {vdd} 2042u 0)
rsmp   SMPS   SMP 1k

* ---- Held dark level 30 us after the sample --------------------------------
* Signal is VDARK - VIN, so a dark pixel that reads high gives a negative dark_mv.
.tran 1u 2.072m 0 5u
.meas tran vin_held   find v(VIN)   at=2.072m
.meas tran vdark_pin  find v(VDARK) at=2.072m
.meas tran dark_mv    param='(vdark_pin-vin_held)*1000'
.meas tran dark_abs_mv param='abs(dark_mv)'
.end
