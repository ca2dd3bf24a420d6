# Shifter inputs shorted to their outputs by net names

The first spice/vco.spice named the logic outputs p1, p2, q1 and so on, and the up shifters' VDD-level
outputs P1, P2, Q1. SPICE names are case-blind, so every shifter's input was its own output. The
whole VCO's operating point failed (gmin and source stepping, then the transient start), and the
operating-point report showed the logic nets and the VDD controls at the same intermediate levels
(0.29 V and 0.33 V on p1 and p2).

The logic nets now carry an l prefix (lp1, lp2, lq1, ..., lclr).
