vco_cmp: comparator decisions at the end of P2 against their thresholds
* ----------------------------------------------------------------------------
* vco_cmp.sp  Trip points of the VHI and VLO preamplifiers
* ----------------------------------------------------------------------------

* ---- Supplies and bias -------------------------------------------------------
vdd VDD 0 {vdd}
vdl VDDD 0 {vddd}
vdk dk0 0 1.3
rdk dk0 VDARK 1k
ipb PB 0 0.5u
xpb PB PB VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
inb VDD NB 0.5u
xnb NB NB 0 0 sg13_hv_nmos w=0.5u l=2u ng=1 m=1

* ---- Phases ----------------------------------------------------------------------
* 100 us cycle, P1 first and on at the operating point, edges 5 ns through
* 1 kOhm; P1E turns off 30 ns before P1
vp1e p1e0 0 pulse({vdd} 0 49.94u 5n 5n 50.055u 100u)
rp1e p1e0 P1E 1k
vp1 p10 0 pulse({vdd} 0 49.97u 5n 5n 50.055u 100u)
rp1 p10 P1 1k
vp2 p20 0 pulse(0 {vdd} 50.03u 5n 5n 49.940u 100u)
rp2 p20 P2 1k

* ---- Integrator output ---------------------------------------------------------
* Up through VHI = (VDD + VDARK)/2 by 4 mV a cycle, then down through
* VLO = 0.75 VDARK at the same rate
.param vhi='(vdd + 1.3)/2'
.param vlo='0.75*1.3'
vo o0 0 pwl(0 'vhi-0.04' 2m 'vhi+0.04' 2.01m 'vlo+0.04' 4.01m 'vlo-0.04')
ro o0 OUT 1k

xcmp VDD 0 OUT VDARK P1 P1E P2 PB NB HI LO vco_cmp

* ---- Next stage ------------------------------------------------------------------
xdh VDDD 0 HI HID lvldn
xdl VDDD 0 LO LOD lvldn

* ---- Measurement ---------------------------------------------------------------
* Each decision is read where the logic takes it, at the end of P2.
.control
save v(OUT) v(HID) v(LOD) v(VDD) v(VDDD)
tran 0.1u 4.1m 0 1u
meas tran vdd_v find v(VDD) at=1u
meas tran vddd_v find v(VDDD) at=1u
let vth_h = (vdd_v + 1.3)/2
let vth_l = 0.75*1.3
let vtrip_hi = 0
let vtrip_lo = 0
let k = 0
while k < 41
  let ts = 99.9e-6 + 100e-6*k
  meas tran dh find v(HID) at=$&ts
  meas tran dl find v(LOD) at=$&ts
  meas tran vo find v(OUT) at=$&ts
  if (vtrip_hi = 0) & (dh > vddd_v/2)
    let vtrip_hi = vo
  end
  if (k > 20) & (vtrip_lo = 0) & (dl > vddd_v/2)
    let vtrip_lo = vo
  end
  let k = k + 1
end
let err_hi_mv = 1000*abs(vtrip_hi - vth_h)
let err_lo_mv = 1000*abs(vtrip_lo - vth_l)
let err_mv = err_hi_mv
if err_lo_mv > err_mv
  let err_mv = err_lo_mv
end
print vtrip_hi vtrip_lo err_hi_mv err_lo_mv err_mv
.endc
.end
