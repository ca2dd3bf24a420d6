# Front-end benches without the global simulator option

When `method=gear reltol=1e-4` was removed as a global option, `buf_dc`, `buf_pm`, `sh_droop` and `pix_fs`
were run at tt, slow and fast under ngspice's defaults. Every operating point converged by dynamic gmin
stepping, none fell back to a transient operating point, and every row was met.

The hold droop moved with the integration method, although it stayed far inside its row. The runs under the
global gear option, recorded in "Hold droop of 181 mV from a failed operating point", read 0.054, 0.099 and
0.108 mV at tt, slow and fast (70 C). Under the default trapezoidal method it read 0.107, 0.042 and 0.054 mV. These differences are numerical, because a 0.1 mV droop is below the default relative tolerance
of 1e-3 on a 1.3 V node. `sh_droop` and `buf_dc`, whose figures are fractions of a mV, now set
`reltol=1e-4` in their own decks. With it the droop reads 0.107, 0.040 and 0.054 mV, within 3 uV of the
default tolerance's figures, and the buffer error 0.266, 0.180 and 0.410 mV, unchanged. The droop figure is therefore good to about
0.1 mV, which is 1 % of its limit.
