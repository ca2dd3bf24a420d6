* seq_gates  synthesised sequencer as kit transistors
* ----------------------------------------------------------------------------
* seq_gates.sp  one event after reset, the sequencer alone at VDDD
* ----------------------------------------------------------------------------
.include $ROOT/build/netlist/seq.spice

vddd   VDDD  0 {vddd}
vclk   CLKS  0 pulse(0 {vddd} 50u 20n 20n 49.98u 100u)
rclk   CLKS  CLK 1k
vrstn  RSTNS 0 pwl(0 0 0.2m 0 0.20002m {vddd})
rrstn  RSTNS RSTN 1k
vevt   EVTS  0 pwl(0 0 0.5m 0 0.50002m {vddd})
revt   EVTS  EVT 1k
xseq   VDDD 0 CLK RSTN EVT CATH ANOD ZERO BUSY seq

* ---- Wire loads ------------------------------------------------------------------
xwclk  CLK   0 cparasitic c=20f
xwrstn RSTN  0 cparasitic c=20f
xwevt  EVT   0 cparasitic c=20f
xwc    CATH  0 cparasitic c=10f
xwa    ANOD  0 cparasitic c=10f
xwz    ZERO  0 cparasitic c=10f
xwb    BUSY  0 cparasitic c=10f

.option method=gear
.tran 1u 7.5m 0 1u

* The event waits for the Zero hold after reset, 60 cycles
.meas tran t_cath  when v(cath)='vddd/2' rise=1
.meas tran w_cath  trig v(cath) val='vddd/2' rise=1 targ v(cath) val='vddd/2' fall=1
.end
