vco_step: integrator step per cycle against VIN in both ranges, and the window
* ----------------------------------------------------------------------------
* vco_step.sp  Integrator step charge, range ratio and window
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

* ---- Phases ------------------------------------------------------------------
* 100 us cycle, P1 first. Early phases open 30 ns before late ones and every
* gap is 30 ns, as vco_ctl makes them. Edges 5 ns through 1 kOhm.
vp1e p1e0 0 pulse(0 {vdd} 0.0u 5n 5n 49.940u 100u)
rp1e p1e0 P1E 1k
vp1 p10 0 pulse(0 {vdd} 0.03u 5n 5n 49.940u 100u)
rp1 p10 P1 1k
vp2e p2e0 0 pulse(0 {vdd} 50.0u 5n 5n 49.940u 100u)
rp2e p2e0 P2E 1k
vp2 p20 0 pulse(0 {vdd} 50.03u 5n 5n 49.940u 100u)
rp2 p20 P2 1k
* CS2 takes P2 and P2E in the 100 Hz range; the series source pulls its
* gates 3.3 V below ground in the 50 Hz range, where RNGB holds it on VDARK.
vrg rg0 0 pwl(0 0 1820.0u 0 1821.0u {-vdd})
vb2 b20 rg0 pulse(0 {vdd} 50.03u 5n 5n 49.94u 100u)
rb2 b20 B2 1k
vb2e b2e0 rg0 pulse(0 {vdd} 50.00u 5n 5n 49.94u 100u)
rb2e b2e0 B2E 1k
vrb rb0 0 pwl(0 0 1820.0u 0 1821.0u {vdd})
rrb rb0 RNGB 1k
* CLR for two cycles, then a window up (cycle 2, WL in P2) and a window
* down (cycle 3, WL from 2 us into P1 to its end)
vclr clr0 0 pwl(0 {vdd} 190u {vdd} 190.005u 0)
rclr clr0 CLR 1k
vwl wl0 0 pwl(0 0 250.05u 0 250.055u {vdd} 299.95u {vdd} 299.955u 0 302u 0 302.005u {vdd} 349.95u {vdd} 349.955u 0)
rwl wl0 WL 1k
vwh wh0 0 pwl(0 {vdd} 250.02u {vdd} 250.025u 0 299.98u 0 299.985u {vdd} 301.97u {vdd} 301.975u 0 349.98u 0 349.985u {vdd})
rwh wh0 WH 1k

* ---- Signal ------------------------------------------------------------------
* Buffer output seen through 50 kOhm; VIN moves only in P1
vin in0 0 pwl(0 1.3 410.000u 1.3 410.100u 1.200 610.000u 1.200 610.100u 1.050 810.000u 1.050 810.100u 0.900 1010.000u 0.900 1010.100u 0.750 1210.000u 0.750 1210.100u 0.600 1410.000u 0.600 1410.100u 0.450 1610.000u 0.450 1610.100u 0.300 1810.000u 0.300 1810.100u 1.200 2010.000u 1.200 2010.100u 1.050 2210.000u 1.050 2210.100u 0.900 2410.000u 0.900 2410.100u 0.750 2610.000u 0.750 2610.100u 0.600 2810.000u 0.600 2810.100u 0.450 3010.000u 0.450 3010.100u 0.300)
rin in0 VIN 50k
cload OUT 0 0.4p

xcore VDD 0 VIN VDARK OUT SUM SUM P1 P2 P1E P2E B2 B2E RNGB WL WH CLR PB NB vco_core

* ---- Measurement -------------------------------------------------------------
* OUT is read 45 us into P1, after the comparator kick has settled.
.control
save v(OUT)
tran 0.1u 3300u 0 10u
let t0 = 0.000045
meas tran o2 find v(OUT) at=245u
meas tran o3 find v(OUT) at=345u
meas tran o4 find v(OUT) at=445u
let window_up_mv = 1000*(o3 - o2)
let window_mv = 1000*(o4 - o3)
meas tran a0 find v(OUT) at=545u
meas tran b0 find v(OUT) at=645u
meas tran a1 find v(OUT) at=745u
meas tran b1 find v(OUT) at=845u
meas tran a2 find v(OUT) at=945u
meas tran b2 find v(OUT) at=1045u
meas tran a3 find v(OUT) at=1145u
meas tran b3 find v(OUT) at=1245u
meas tran a4 find v(OUT) at=1345u
meas tran b4 find v(OUT) at=1445u
meas tran a5 find v(OUT) at=1545u
meas tran b5 find v(OUT) at=1645u
meas tran a6 find v(OUT) at=1745u
meas tran b6 find v(OUT) at=1845u
meas tran a7 find v(OUT) at=1945u
meas tran b7 find v(OUT) at=2045u
meas tran a8 find v(OUT) at=2145u
meas tran b8 find v(OUT) at=2245u
meas tran a9 find v(OUT) at=2345u
meas tran b9 find v(OUT) at=2445u
meas tran a10 find v(OUT) at=2545u
meas tran b10 find v(OUT) at=2645u
meas tran a11 find v(OUT) at=2745u
meas tran b11 find v(OUT) at=2845u
meas tran a12 find v(OUT) at=2945u
meas tran b12 find v(OUT) at=3045u
meas tran a13 find v(OUT) at=3145u
meas tran b13 find v(OUT) at=3245u
let x = vector(7)
let s1 = vector(7)
let s0 = vector(7)
let x[0] = 0.1
let s1[0] = 1000*(b0 - a0)
let s0[0] = 1000*(b7 - a7)
let x[1] = 0.25
let s1[1] = 1000*(b1 - a1)
let s0[1] = 1000*(b8 - a8)
let x[2] = 0.4
let s1[2] = 1000*(b2 - a2)
let s0[2] = 1000*(b9 - a9)
let x[3] = 0.55
let s1[3] = 1000*(b3 - a3)
let s0[3] = 1000*(b10 - a10)
let x[4] = 0.7
let s1[4] = 1000*(b4 - a4)
let s0[4] = 1000*(b11 - a11)
let x[5] = 0.85
let s1[5] = 1000*(b5 - a5)
let s0[5] = 1000*(b12 - a12)
let x[6] = 1.0
let s1[6] = 1000*(b6 - a6)
let s0[6] = 1000*(b13 - a13)
let xm = mean(x)
let sxx = 7*mean((x - xm)*(x - xm))
let k1 = 7*mean((x - xm)*(s1 - mean(s1)))/sxx
let k0 = 7*mean((x - xm)*(s0 - mean(s0)))/sxx
let r1 = s1 - (mean(s1) + k1*(x - xm))
let r0 = s0 - (mean(s0) + k0*(x - xm))
let n1 = 100*maximum(abs(r1))/k1
let n0 = 100*maximum(abs(r0))/k0
let nonlin_pct = n1
if n0 > n1
  let nonlin_pct = n0
end
let range_ratio = k1/k0
let step_mv_03 = s1[6]
let step_mv_03_r0 = s0[6]
print x s1 s0
print range_ratio nonlin_pct step_mv_03 window_mv window_up_mv
.endc
.end
