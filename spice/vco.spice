* ----------------------------------------------------------------------------
* vco.spice  switched-capacitor VCO from its three leaf cells
* ----------------------------------------------------------------------------

.subckt vco VDD VSS VIN VDARK CLKH RSTH SMP RNG EVTH OUT PB NB

* ---- Phases, window and event -------------------------------------------------
xctl VDD VSS CLKH RSTH SMP RNG HI LO NB P1 P1B P2 P2B P1E P2E P2EB B2 B2E RNGB
+    WL WH CMPCLK CMPCLKB CLR EVTH vco_ctl

* ---- Integrator ------------------------------------------------------------------
* The OTA's inverting input is a port of its own so that int_pm can open the
* loop at a gate; here it is tied to the summing node.
xcore VDD VSS VIN VDARK OUT SUM SUM P1 P2 P1E P2E B2 B2E RNGB WL WH CLR
+     PB NB vco_core

* ---- Comparators -------------------------------------------------------------------
xcmp VDD VSS OUT VDARK P1 P1B P2 P2B P2E P2EB CMPCLK CMPCLKB PB NB HI LO vco_cmp

* ---- Wire loads --------------------------------------------------------------------
xwout OUT VSS cparasitic c=20f
xwp1  P1  VSS cparasitic c=10f
xwp2  P2  VSS cparasitic c=10f
xwp1e P1E VSS cparasitic c=10f
xwp2e P2E VSS cparasitic c=10f
xwb2  B2  VSS cparasitic c=10f
xwb2e B2E VSS cparasitic c=10f
xwwl  WL  VSS cparasitic c=10f
xwwh  WH  VSS cparasitic c=10f
xwclr CLR VSS cparasitic c=10f

.ends vco
