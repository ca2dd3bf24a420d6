lvl_gap  gaps between the VCO's switch phases through the up shifters
* ----------------------------------------------------------------------------
* lvl_gap.sp  phase gaps at the switch thresholds
* ----------------------------------------------------------------------------
.include $ROOT/build/netlist/vco_ctl_xspice.spice

* ---- Supplies and switch terminals --------------------------------------------
vdd      VDD      0        {vdd}
vddd     VDDD     0        {vddd}
vok      OKS      0        {vdd}
rok      OKS      VOK      1k
vdark    DARKS    0        1.3
rdark    DARKS    VDARK    1k
vvin     VINS     0        0.3
rvin     VINS     VIN      1k

* ---- Logic inputs --------------------------------------------------------------
* The clear ends at 250 us, HI is decided at 350 us (window down) and LO at
* 550 us (window up).
vclk     CLKS     0        pulse(0 {vddd} 50u 20n 20n 49.98u 100u)
rclk     CLKS     CLK      1k
vrstn    RSTNS    0        pwl(0 0 20u 0 20.02u {vddd})
rrstn    RSTNS    RSTN     1k
vsmp     SMPS     0        pwl(0 0 120u 0 120.02u {vddd} 140u {vddd} 140.02u 0)
rsmp     SMPS     SMP      1k
vhi      HIS      0        pwl(0 0 330u 0 330.02u {vddd} 360u {vddd} 360.02u 0)
rhi      HIS      HI       1k
vlo      LOS      0        pwl(0 0 530u 0 530.02u {vddd} 560u {vddd} 560.02u 0)
rlo      LOS      LO       1k
vrng     RNGS     0        {vddd}
rrng     RNGS     RNG      10k

xctl     VDDD 0 CLK RSTN SMP HI LO RNG P1L P2L Q1L Q2L WIRL WINL WODL WOSL CLRL EVTL vco_ctl_xspice

* ---- Shifters --------------------------------------------------------------------
xp1e     VDD 0 VDDD P1L  VOK P1E  lvluph
xp1      VDD 0 VDDD P1L  VOK P1   lvluphl
xp2e     VDD 0 VDDD P2L  VOK P2E  lvlup
xp2      VDD 0 VDDD P2L  VOK P2   lvlupl
xq1e     VDD 0 VDDD Q1L  VOK Q1E  lvluph
xq1      VDD 0 VDDD Q1L  VOK Q1   lvluphl
xq2e     VDD 0 VDDD Q2L  VOK Q2E  lvlup
xq2      VDD 0 VDDD Q2L  VOK Q2   lvlupl
xwir     VDD 0 VDDD WIRL VOK WIR  lvluph
xwin     VDD 0 VDDD WINL VOK WIN  lvlup
xwod     VDD 0 VDDD WODL VOK WOD  lvluphl
xwos     VDD 0 VDDD WOSL VOK WOS  lvlupl
xclr     VDD 0 VDDD CLRL VOK CLR  lvluph

* PMOS switch gates on P1 and P2
xp1b     VDD 0 P1 P1B lvlupinv
xp2b     VDD 0 P2 P2B lvlupinv

* ---- Switch loads --------------------------------------------------------------
* Two switches of 2 um by 0.45 um on each control, NMOS at the plate's rail
* or PMOS at VDD, and 10 fF of route
.subckt switches G S
xa S G S 0 sg13_hv_nmos w=2u l=0.45u ng=1
xb S G S 0 sg13_hv_nmos w=2u l=0.45u ng=1
xw G 0 cparasitic c=10f
.ends
.subckt pswitches G S
xa S G S S sg13_hv_pmos w=2u l=0.45u ng=1
xb S G S S sg13_hv_pmos w=2u l=0.45u ng=1
xw G 0 cparasitic c=10f
.ends
xlp1e    P1E  VDARK switches
xlp1     P1   VDARK switches
xlp2e    P2E  VDARK switches
xlp2     P2   VIN   switches
xlq1e    Q1E  VDARK switches
xlq1     Q1   VDARK switches
xlq2e    Q2E  VDARK switches
xlq2     Q2   VIN   switches
xlwir    WIR  VDARK switches
xlwin    WIN  VDARK switches
xlwod    WOD  VDARK switches
xlwos    WOS  0     switches
xlclr    CLR  VDARK switches
xlp1b    P1B  VDD   pswitches
xlp2b    P2B  VDD   pswitches

* ---- Pull-down against latch PMOS ------------------------------------------------
* The shifter latch's devices at VDD = 3.6 V whatever the corner, each at half
* of VDD across it: the condition is read at the slow corner. The pull-down
* has lvlup's VOK device in series, with its gate at VDD.
vrat     RATS     0        3.6
vratd    RATD     0        1.8
vratn    RATN     RATD     0
vratp    RATP     RATD     0
xratk    RATN RATS RATE 0 sg13_hv_nmos w=4u l=0.45u ng=1
xratn    RATE VDDD 0 0 sg13_hv_nmos w=4u l=0.45u ng=1
xratp    RATP 0 RATS RATS sg13_hv_pmos w=0.5u l=4u ng=1

.tran 10n 700u 0 1u

* ---- Switch thresholds ---------------------------------------------------------------
.param vt_dark = 2.3
.param vt_vin  = 1.15
.param vt_vss  = 0.75
.param vt_pvdd = 'vdd - 1.0'

* ---- Crossings -------------------------------------------------------------------
* Phases at 350 us (P2 to P1) and 400 us (P1 to P2)
.meas tran p1_on     when v(p1)=vt_dark     rise=1 td=349u
.meas tran p1e_on    when v(p1e)=vt_dark    rise=1 td=349u
.meas tran p2_off    when v(p2)=vt_vin      fall=1 td=349u
.meas tran p2e_off   when v(p2e)=vt_dark    fall=1 td=349u
.meas tran p1b_on    when v(p1b)=vt_pvdd    fall=1 td=349u
.meas tran p1_off    when v(p1)=vt_dark     fall=1 td=399u
.meas tran p1e_off   when v(p1e)=vt_dark    fall=1 td=399u
.meas tran p1b_off   when v(p1b)=vt_pvdd    rise=1 td=399u
.meas tran p2_on     when v(p2)=vt_vin      rise=1 td=399u
.meas tran p2e_on    when v(p2e)=vt_dark    rise=1 td=399u
.meas tran q1_on     when v(q1)=vt_dark     rise=1 td=349u
.meas tran q1e_on    when v(q1e)=vt_dark    rise=1 td=349u
.meas tran q2_off    when v(q2)=vt_vin      fall=1 td=349u
.meas tran q2e_off   when v(q2e)=vt_dark    fall=1 td=349u
.meas tran q1_off    when v(q1)=vt_dark     fall=1 td=399u
.meas tran q1e_off   when v(q1e)=vt_dark    fall=1 td=399u
.meas tran q2_on     when v(q2)=vt_vin      rise=1 td=399u
.meas tran q2e_on    when v(q2e)=vt_dark    rise=1 td=399u

* Window down: outer plate off VDARK at 350 us, back at 400 us; inner plate on
* the node from 400 to 450 us
.meas tran wod_off1  when v(wod)=vt_dark    fall=1 td=349u
.meas tran wos_on1   when v(wos)=vt_vss     rise=1 td=349u
.meas tran wos_off1  when v(wos)=vt_vss     fall=1 td=399u
.meas tran wod_on1   when v(wod)=vt_dark    rise=1 td=399u
.meas tran wir_off1  when v(wir)=vt_dark    fall=1 td=399u
.meas tran win_on1   when v(win)=vt_dark    rise=1 td=399u
.meas tran win_off1  when v(win)=vt_dark    fall=1 td=449u
.meas tran wir_on1   when v(wir)=vt_dark    rise=1 td=449u

* Window up: inner plate on the node and outer plate to VSS from 550 to 600 us
.meas tran wir_off2  when v(wir)=vt_dark    fall=1 td=549u
.meas tran win_on2   when v(win)=vt_dark    rise=1 td=549u
.meas tran wod_off2  when v(wod)=vt_dark    fall=1 td=549u
.meas tran wos_on2   when v(wos)=vt_vss     rise=1 td=549u
.meas tran win_off2  when v(win)=vt_dark    fall=1 td=599u
.meas tran wos_off2  when v(wos)=vt_vss     fall=1 td=599u
.meas tran wir_on2   when v(wir)=vt_dark    rise=1 td=599u
.meas tran wod_on2   when v(wod)=vt_dark    rise=1 td=599u

* ---- Gaps in ns ----------------------------------------------------------------------
* Break before make in each pair, and each early switch opening before its late one
.meas tran gap_p12_ns   param='(p1_on - p2_off)*1e9'
.meas tran gap_p21_ns   param='(p2_on - p1_off)*1e9'
.meas tran gap_pe12_ns  param='(p1e_on - p2e_off)*1e9'
.meas tran gap_pe21_ns  param='(p2e_on - p1e_off)*1e9'
.meas tran gap_pb12_ns  param='(p1b_on - p2_off)*1e9'
.meas tran gap_pb21_ns  param='(p2_on - p1b_off)*1e9'
.meas tran gap_q12_ns   param='(q1_on - q2_off)*1e9'
.meas tran gap_q21_ns   param='(q2_on - q1_off)*1e9'
.meas tran gap_qe12_ns  param='(q1e_on - q2e_off)*1e9'
.meas tran gap_qe21_ns  param='(q2e_on - q1e_off)*1e9'
.meas tran lead_p1_ns   param='(p1_off - p1e_off)*1e9'
.meas tran lead_p2_ns   param='(p2_off - p2e_off)*1e9'
.meas tran lead_q1_ns   param='(q1_off - q1e_off)*1e9'
.meas tran lead_q2_ns   param='(q2_off - q2e_off)*1e9'
.meas tran gap_wo1_ns   param='(wos_on1 - wod_off1)*1e9'
.meas tran gap_wo2_ns   param='(wod_on1 - wos_off1)*1e9'
.meas tran gap_wi1_ns   param='(win_on1 - wir_off1)*1e9'
.meas tran gap_wi2_ns   param='(wir_on1 - win_off1)*1e9'
.meas tran gap_wi3_ns   param='(win_on2 - wir_off2)*1e9'
.meas tran gap_wo3_ns   param='(wos_on2 - wod_off2)*1e9'
.meas tran gap_wi4_ns   param='(wir_on2 - win_off2)*1e9'
.meas tran gap_wo4_ns   param='(wod_on2 - wos_off2)*1e9'
.meas tran lead_w_ns    param='(wos_off2 - win_off2)*1e9'
.meas tran gap_phase_ns param='min(min(min(gap_p12_ns, gap_p21_ns), min(gap_pe12_ns, gap_pe21_ns)),
+                               min(min(gap_q12_ns, gap_q21_ns), min(gap_qe12_ns, gap_qe21_ns)))'
.meas tran gap_lead_ns  param='min(min(min(lead_p1_ns, lead_p2_ns), min(lead_q1_ns, lead_q2_ns)), lead_w_ns)'
.meas tran gap_cw_ns    param='min(min(min(gap_wo1_ns, gap_wo2_ns), min(gap_wi1_ns, gap_wi2_ns)),
+                               min(min(gap_wi3_ns, gap_wo3_ns), min(gap_wi4_ns, gap_wo4_ns)))'
.meas tran gap_pmos_ns  param='min(gap_pb12_ns, gap_pb21_ns)'
.meas tran gap_ns       param='min(min(gap_phase_ns, gap_lead_ns), min(gap_cw_ns, gap_pmos_ns))'

* ---- Pull-down to PMOS current ratio ------------------------------------------------
.meas tran i_pull     find i(vratn) at=10u
.meas tran i_latch    find i(vratp) at=10u
.meas tran pull_ratio param='abs(i_pull / i_latch)'
.end
