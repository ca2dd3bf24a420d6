# Hold droop of 181 mV from a failed operating point

The first `sh_droop` deck started with SMP low, so the hold capacitor, the buffer input and the middle node
of the T switch had no DC path at the operating point. At the typical corner and 70 C, gmin stepping and
source stepping both failed, and ngspice fell back to a transient operating point. The transient that followed
showed a hold droop of 181 mV over 100 ms, the same share (14 %) at 0.8 V and at 1.3 V. A copy of the buffer
with a current probe in series with its input gate showed 1.37 pA flowing into that gate, about 1.7 pS to
ground. An operating point with HOLD forced to 0.8 V by a source showed 2.5 fA on the whole hold node, and a
transient started from `.ic` values showed 0.09 mV of droop, so the conductance comes from the fallback and
not from the devices. An earlier variant of the same deck with a 10 us print step stopped with "Timestep too
small" at node `nb` after the same fallback.

The bench now tracks from t = 0 and opens the switch at 20 us, so every node has a DC path and the operating
point converges by dynamic gmin stepping. The droop is 0.054 mV at typical, 0.099 mV at slow and 0.108 mV at
fast (all at 70 C), and a run with a 50 us maximum step agrees with the 1 ms step within 5 uV. `pix_fs` and
`buf_pm` also start with the sampling switches closed or the hold node driven, for the same reason.
