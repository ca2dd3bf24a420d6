* reset_pulse  electrode charge left by a reset at the end of the cathodic phase
* ----------------------------------------------------------------------------
* reset_pulse.sp  100 us reset in mid-pulse at 30 uA
* ----------------------------------------------------------------------------
.include $ROOT/build/netlist/seq_xspice.spice

* ---- Supplies and references -------------------------------------------------
vdd    VDD    0 pwl(0 0 5u {vdd})
vddd   VDDD   0 pwl(0 0 5u {vddd})
iref   IREF   0 pwl(0 0 5u 1u)
rref   IREF   0 100meg
cref   IREF   0 1p
vmid   VMIDS  0 pwl(0 0 5u {vdd/2})
rmid   VMIDS  VMID 100
visel  ISELS  0 pwl(0 0 5u {vdd})
risel  ISELS  ISEL 10k

* ---- Clock, event and reset ------------------------------------------------------
* RSTN rises at 30 us, and Zero holds for 60 cycles after that. The event at
* 6.2 ms starts the cathodic phase at 6.45 ms, and RSTN falls 10 us before its
* end for 100 us.
vclk   CLKS   0 pulse(0 {vddd} 50u 20n 20n 49.98u 100u)
rclk   CLKS   CLK 1k
vevt   EVTS   0 pwl(0 0 6.2m 0 6.20002m {vddd} 6.3m {vddd} 6.30002m 0)
revt   EVTS   EVT 1k
vrstn  RSTNS  0 pwl(0 0 30u 0 30.02u {vddd} 6.94m {vddd} 6.94002m 0 7.04m 0 7.04002m {vddd})
rrstn  RSTNS  RSTN 1k

* ---- Sequencer, shifters and driver -----------------------------------------------
xbias  VDD 0 IREF PB NB IDRV bias
xpwrok VDD 0 VDDD PB VOK pwrok
xseq   VDDD 0 CLK RSTN EVT CATH ANOD ZERO BUSY seq_xspice
xupc   VDD 0 VDDD CATH VOK CATHH lvlup
xupa   VDD 0 VDDD ANOD VOK ANODH lvlup
xupz   VDD 0 VDDD ZERO VOK ZEROH lvluph
xdrv   VDD 0 IDRV ELEC VMID CATHH ANODH ZEROH ISEL drv

* ---- Wire loads ------------------------------------------------------------------
xwclk  CLK   0 cparasitic c=20f
xwrstn RSTN  0 cparasitic c=20f
xwevt  EVT   0 cparasitic c=10f
xwc    CATHH 0 cparasitic c=20f
xwa    ANODH 0 cparasitic c=20f
xwz    ZEROH 0 cparasitic c=20f

* ---- Electrode -------------------------------------------------------------------
relec  ELEC   ELECR 10k
celec  ELECR  ELECM 100n
velec  ELECM  VMID 0

.tran 1u 13.3m 0 5u

* ---- Charge left when Zero opens ------------------------------------------------
* Zero rises at power-up with VDDD and again at the reset, so its last fall
* ends the hold.
.meas tran t_cath    when v(cathh)='vdd/2' rise=1
.meas tran w_cath    trig v(cathh) val='vdd/2' rise=1 targ v(cathh) val='vdd/2' fall=1
.meas tran t_open    when v(zeroh)='vdd/2' fall=last
.meas tran v_plate   find v(elecr) when v(zeroh)='vdd/2' fall=last
.meas tran v_return  find v(elecm) when v(zeroh)='vdd/2' fall=last
.meas tran q_nc      param='abs(v_plate-v_return)*100'
.end
