vco_cmp: comparator decisions against their thresholds
* ----------------------------------------------------------------------------
* vco_cmp.sp  Trip points of the VHI and VLO comparators
* ----------------------------------------------------------------------------

.option method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5

* ---- Supplies and bias -------------------------------------------------------
vdd VDD 0 {vdd}
vdk dk0 0 1.3
rdk dk0 VDARK 1k
ipb PB 0 0.5u
xpb PB PB VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
inb VDD NB 0.5u
xnb NB NB 0 0 sg13_hv_nmos w=0.5u l=2u ng=1 m=1

* ---- Phases ----------------------------------------------------------------------
* 100 us cycle as vco_ctl makes it, driven here by bench sources with 5 ns edges
vp1  P1  0 pulse(0 {vdd} 50.03u 5n 5n 49.94u 100u)
vp1b P1B 0 pulse({vdd} 0 50.03u 5n 5n 49.94u 100u)
vp2  P2  0 pulse(0 {vdd} 0.03u 5n 5n 49.94u 100u)
vp2b P2B 0 pulse({vdd} 0 0.03u 5n 5n 49.94u 100u)
vp2e P2E 0 pulse(0 {vdd} 0.01u 5n 5n 49.9u 100u)
vp2eb P2EB 0 pulse({vdd} 0 0.01u 5n 5n 49.9u 100u)
vc  CMPCLK  0 pulse(0 {vdd} 50.03u 5n 5n 2u 100u)
vcb CMPCLKB 0 pulse({vdd} 0 50.03u 5n 5n 2u 100u)

* ---- Integrator output ---------------------------------------------------------
* Up through VHI = (VDD + VDARK)/2 by 4 mV a cycle, then down through
* VLO = 0.75 VDARK at the same rate
.param vhi='(vdd + 1.3)/2'
.param vlo='0.75*1.3'
vo o0 0 pwl(0 'vhi-0.04' 2m 'vhi+0.04' 2.05m 'vlo+0.04' 4.05m 'vlo-0.04')
ro o0 OUT 1k

xcmp VDD 0 OUT VDARK P1 P1B P2 P2B P2E P2EB CMPCLK CMPCLKB PB NB HI LO vco_cmp

* ---- Measurement ---------------------------------------------------------------
.tran 0.1u 4.05m 0 10u
.save v(OUT) v(HI) v(LO)
.meas tran vtrip_hi find v(OUT) when v(HI)='vdd/2' rise=1
.meas tran vtrip_lo find v(OUT) when v(LO)='vdd/2' rise=1
.meas tran err_hi_mv param='1000*abs(vtrip_hi - vhi)'
.meas tran err_lo_mv param='1000*abs(vtrip_lo - vlo)'
.meas tran err_mv param='max(err_hi_mv, err_lo_mv)'
.end
