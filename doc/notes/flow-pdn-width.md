# Flow: the VCO's control too small for the power grid

The first flow run sized each die from `CORE_UTILIZATION = 30`. The sequencer passed, but the VCO's control
(about 500 um² of cells) got a core 40.8 um wide, and the platform's power grid stopped at floorplan with
PDN-0185: its TopMetal1 straps, 2.2 um wide at a 75.6 um pitch from a 13.6 um offset, did not fit.

Both blocks now take a fixed 100 um die with a 65 um core (`DIE_AREA` and `CORE_AREA` in `flow/common.mk`),
which leaves the VCO's control at about 12 % utilisation. The whole run stays
near a minute and a half.
