* pix_fs  front end from photodiode to buffer output
* ----------------------------------------------------------------------------
* pix_fs.sp  dark and full-scale frame through pix, sh and buf
* ----------------------------------------------------------------------------

* ---- Supplies and references -----------------------------------------------
vdd    VDD   0 {vdd}
vss    VSS   0 0
iref   IREF  0 1u
rref   IREF  0 100meg
cref   IREF  0 1p
vidrv  IDRV  0 0.8
vdark  VDARKS 0 1.3
rdark  VDARKS VDARK 1k

xbias  VDD VSS IREF PB NB IDRV bias
xref   VDD VSS VDARK VRST NB rstref

* ---- Frame ------------------------------------------------------------------
* Reset for 20 us, then 2 ms of light and a 20 us sample. The previous frame's
* sample is still tracking at the start, so the hold nodes have an operating
* point. Edges are 1 us through 1 kOhm.
vrstb  RSTBS 0 pwl(0 0 20u 0 21u {vdd})
rrstb  RSTBS RSTB 1k
vsmp   SMPS  0 pwl(0 {vdd} 10u {vdd} 11u 0 2001u 0 2002u {vdd} 2021u {vdd} 2022u 0)
rsmp   SMPS  SMP 1k

* ---- Dark pixel -------------------------------------------------------------
cpdd   PDD  0 50f
xpixd  VDD VSS PDD OUTD VRST RSTB NB pix
xshd   VDD VSS OUTD HOLDD VIND SMP sh
xbufd  VDD VSS HOLDD VIND PB NB buf
cvcod  VIND 0 100f

* ---- Pixel at full light ----------------------------------------------------
cpdf   PDF  0 50f
iphf   PDF  0 pwl(0 0 21u 0 21.1u 36p)
xpixf  VDD VSS PDF OUTF VRST RSTB NB pix
xshf   VDD VSS OUTF HOLDF VINF SMP sh
xbuff  VDD VSS HOLDF VINF PB NB buf
cvcof  VINF 0 100f

* ---- Held signal 40 us after the sample ------------------------------------
* Signal is VDARK - VIN, so a dark pixel that reads high gives a negative dark_mv.
.tran 1u 2.07m 0 5u
.meas tran vin_dark  find v(VIND) at=2.06m
.meas tran vin_full  find v(VINF) at=2.06m
.meas tran vrst      find v(VRST) at=2.06m
.meas tran dark_mv   param='(1.3-vin_dark)*1000'
.meas tran signal_v  param='1.3-vin_full'
.end
