* ----------------------------------------------------------------------------
* vco.spice  switched-capacitor VCO with its logic and shifters
* ----------------------------------------------------------------------------
* Needs vco_ctl_xspice.spice (the synthesised logic) included beside it.

.subckt vco VDD VSS VDDD VIN VDARK CLK RSTN SMP RNG VOK EVT OUT PB NB

* ---- Logic at VDDD -------------------------------------------------------------
* Logic nets carry an l prefix: SPICE names are case-blind, so lp1 and P1 must
* differ by more than case.
xlogic VDDD VSS CLK RSTN smpd hid lod rngd lp1 lp2 lq1 lq2 lwir lwin lwod lwos lclr EVT
+      vco_ctl_xspice

* ---- Down shifters -------------------------------------------------------------
xdnhi  VDDD VSS HI  hid  lvldn
xdnlo  VDDD VSS LO  lod  lvldn
xdnsmp VDDD VSS SMP smpd lvldn
xdnrng VDDD VSS RNG rngd lvldn

* ---- Up shifters ----------------------------------------------------------------
* Early copies open the inner plates first. The VOK-low state is the reset
* state: P1, Q1, CW's rest switches and CLR on, the rest off.
xupp1e  VDD VSS VDDD lp1  VOK P1E lvluph
xupp1   VDD VSS VDDD lp1  VOK P1  lvluphl
xupp2e  VDD VSS VDDD lp2  VOK P2E lvlup
xupp2   VDD VSS VDDD lp2  VOK P2  lvlupl
xupq1e  VDD VSS VDDD lq1  VOK Q1E lvluph
xupq1   VDD VSS VDDD lq1  VOK Q1  lvluphl
xupq2e  VDD VSS VDDD lq2  VOK Q2E lvlup
xupq2   VDD VSS VDDD lq2  VOK Q2  lvlupl
xupwir  VDD VSS VDDD lwir VOK WIR lvluph
xupwin  VDD VSS VDDD lwin VOK WIN lvlup
xupwor  VDD VSS VDDD lwod VOK WOR lvluphl
xupwos  VDD VSS VDDD lwos VOK WOS lvlupl
xupclr  VDD VSS VDDD lclr VOK CLR lvluph

* ---- Integrator ------------------------------------------------------------------
* The OTA's inverting input is a port of its own so that int_pm can open the
* loop at a gate; here it is tied to the summing node.
xcore VDD VSS VIN VDARK OUT SUM SUM P1 P2 P1E P2E Q1 Q2 Q1E Q2E WIR WIN WOR WOS
+     CLR PB NB vco_core

* ---- Comparators -------------------------------------------------------------------
xcmp VDD VSS OUT VDARK P1 P1E P2 PB NB HI LO vco_cmp

* ---- Wire loads --------------------------------------------------------------------
* Between the cells only: the summing node and every net inside the core come
* from the drawn core's extraction.
xwout OUT VSS cparasitic c=20f
xwp1  P1  VSS cparasitic c=10f
xwp2  P2  VSS cparasitic c=10f
xwp1e P1E VSS cparasitic c=10f
xwp2e P2E VSS cparasitic c=10f
xwq1  Q1  VSS cparasitic c=10f
xwq2  Q2  VSS cparasitic c=10f
xwq1e Q1E VSS cparasitic c=10f
xwq2e Q2E VSS cparasitic c=10f
xwwir WIR VSS cparasitic c=10f
xwwin WIN VSS cparasitic c=10f
xwwor WOR VSS cparasitic c=10f
xwwos WOS VSS cparasitic c=10f
xwclr CLR VSS cparasitic c=10f
xwhi  HI  VSS cparasitic c=10f
xwlo  LO  VSS cparasitic c=10f

.ends vco
