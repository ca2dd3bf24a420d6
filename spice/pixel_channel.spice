* ----------------------------------------------------------------------------
* pixel_channel.spice  stimulating pixel channel, top level
* ----------------------------------------------------------------------------
* Needs vco.spice and the logic netlists (seq_xspice, vco_ctl_xspice) included beside it.

.subckt pixel_channel VDD VSS VDDD PD RSTB SMP VDARK IREF CLK RSTN RNG ISEL
+                     ELEC VMID EVT

* ---- Bias and supply monitor -------------------------------------------------
xbias   VDD VSS IREF PB NB IDRV          bias
xpwrok  VDD VSS VDDD PB VOK              pwrok

* ---- Pixel, sample and hold ---------------------------------------------------
xrstref VDD VSS VDARK VRST NB            rstref
xpix    VDD VSS PD PIXOUT VRST RSTB NB   pix
xsh     VDD VSS PIXOUT HOLD VIN SMP      sh
xbuf    VDD VSS HOLD VIN PB NB           buf

* ---- Converter ----------------------------------------------------------------
xvco    VDD VSS VDDD VIN VDARK CLK RSTN SMP RNG VOK EVT VCOOUT PB NB vco

* ---- Sequencer ----------------------------------------------------------------
xseq    VDDD VSS CLK RSTN EVT CATH ANOD ZERO BUSY seq_xspice

* ---- Driver and its shifters --------------------------------------------------
* Zero's shifter clamps high, as the sequencer's reset sets it
xupcath VDD VSS VDDD CATH VOK CATHH      lvlup
xupanod VDD VSS VDDD ANOD VOK ANODH      lvlup
xupzero VDD VSS VDDD ZERO VOK ZEROH      lvluph
xdrv    VDD VSS IDRV ELEC VMID CATHH ANODH ZEROH ISEL drv

* ---- Wire loads ---------------------------------------------------------------
* Estimates for nets that cross the channel, about 0.1 fF/um of route
xwpb    PB     VSS cparasitic c=30f
xwnb    NB     VSS cparasitic c=30f
xwidrv  IDRV   VSS cparasitic c=20f
xwvrst  VRST   VSS cparasitic c=10f
xwpix   PIXOUT VSS cparasitic c=10f
xwvin   VIN    VSS cparasitic c=20f
xwvok   VOK    VSS cparasitic c=30f
xwclk   CLK    VSS cparasitic c=20f
xwrstn  RSTN   VSS cparasitic c=20f
xwevt   EVT    VSS cparasitic c=10f
xwcath  CATH   VSS cparasitic c=10f
xwanod  ANOD   VSS cparasitic c=10f
xwzero  ZERO   VSS cparasitic c=10f
xwcathh CATHH  VSS cparasitic c=20f
xwanodh ANODH  VSS cparasitic c=20f
xwzeroh ZEROH  VSS cparasitic c=20f

.ends pixel_channel
