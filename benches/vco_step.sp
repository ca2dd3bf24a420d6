vco_step: integrator step per cycle against VIN in both ranges, and both windows
* ----------------------------------------------------------------------------
* vco_step.sp  Integrator step charge, range ratio and windows
* ----------------------------------------------------------------------------

* A step is 0.5 fC of error per 0.5 % of 10 mV on CINT. With the default
* reltol, or a time step longer than 0.1 us, the solver's charge error per
* cycle reaches 1 fC and scatters the steps by up to 0.6 %.
.option reltol=1e-5

* ---- Supplies and bias -------------------------------------------------------
vdd VDD 0 {vdd}
vdk dk0 0 1.3
rdk dk0 VDARK 1k
ipb PB 0 0.5u
xpb PB PB VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
inb VDD NB 0.5u
xnb NB NB 0 0 sg13_hv_nmos w=0.5u l=2u ng=1 m=1

* ---- Phases ------------------------------------------------------------------
* 100 us cycle, P1 first, starting from P1 so that every plate has a DC path at
* the operating point. Early phases turn off 30 ns before late ones and every
* gap is at least 25 ns, as the shifters make them. Edges 5 ns, 1 kOhm.
vp1e p1e0 0 pulse({vdd} 0 49.94u 5n 5n 50.055u 100u)
rp1e p1e0 P1E 1k
vp1 p10 0 pulse({vdd} 0 49.97u 5n 5n 50.055u 100u)
rp1 p10 P1 1k
vp2e p2e0 0 pulse(0 {vdd} 50.0u 5n 5n 49.940u 100u)
rp2e p2e0 P2E 1k
vp2 p20 0 pulse(0 {vdd} 50.03u 5n 5n 49.940u 100u)
rp2 p20 P2 1k

* CS2 follows the main phases for 19 cycles (100 Hz range); from 1900 us
* (50 Hz range) Q1 and Q1E stay high and Q2 and Q2E low.
vq1e q1e0 0 pulse({vdd} 0 49.94u 5n 5n 50.055u 100u 19)
rq1e q1e0 Q1E 1k
vq1 q10 0 pulse({vdd} 0 49.97u 5n 5n 50.055u 100u 19)
rq1 q10 Q1 1k
vq2e q2e0 0 pulse(0 {vdd} 50.0u 5n 5n 49.940u 100u 19)
rq2e q2e0 Q2E 1k
vq2 q20 0 pulse(0 {vdd} 50.03u 5n 5n 49.940u 100u 19)
rq2 q20 Q2 1k

* ---- Clear and windows ---------------------------------------------------------
* CLR for two cycles. A window up in cycle 3: the outer plate ramps to VSS on
* the node in P1 and back to VDARK off it in P2. A window down in cycle 4:
* to VSS off the node in P1, back to VDARK on the node in P2.
vclr clr0 0 pwl(0 {vdd} 190u {vdd} 190.005u 0)
rclr clr0 CLR 1k
vwir wir0 0 pwl(0 {vdd} 300u {vdd} 300.005u 0 350u 0 350.005u {vdd}
+ 450u {vdd} 450.005u 0 500u 0 500.005u {vdd})
rwir wir0 WIR 1k
vwin win0 0 pwl(0 0 300.03u 0 300.035u {vdd} 349.94u {vdd} 349.945u 0
+ 450.03u 0 450.035u {vdd} 499.94u {vdd} 499.945u 0)
rwin win0 WIN 1k
vwor wor0 0 pwl(0 {vdd} 300u {vdd} 300.005u 0 350.04u 0 350.045u {vdd}
+ 400u {vdd} 400.005u 0 450.04u 0 450.045u {vdd})
rwor wor0 WOR 1k
vwos wos0 0 pwl(0 0 300.04u 0 300.045u {vdd} 349.97u {vdd} 349.975u 0
+ 400.04u 0 400.045u {vdd} 449.97u {vdd} 449.975u 0)
rwos wos0 WOS 1k

* ---- Signal ------------------------------------------------------------------
* Buffer output seen through 50 kOhm; VIN moves only in P1
vin in0 0 pwl(0 1.3 510.000u 1.3 510.100u 1.200 710.000u 1.200 710.100u 1.050
+ 910.000u 1.050 910.100u 0.900 1110.000u 0.900 1110.100u 0.750 1310.000u 0.750
+ 1310.100u 0.600 1510.000u 0.600 1510.100u 0.450 1710.000u 0.450 1710.100u 0.300
+ 1910.000u 0.300 1910.100u 1.200 2110.000u 1.200 2110.100u 1.050 2310.000u 1.050
+ 2310.100u 0.900 2510.000u 0.900 2510.100u 0.750 2710.000u 0.750 2710.100u 0.600
+ 2910.000u 0.600 2910.100u 0.450 3110.000u 0.450 3110.100u 0.300)
rin in0 VIN 50k
cload OUT 0 0.4p

xcore VDD 0 VIN VDARK OUT SUM SUM P1 P2 P1E P2E Q1 Q2 Q1E Q2E WIR WIN WOR WOS CLR
+     PB NB vco_core

* ---- Measurement -------------------------------------------------------------
* OUT is read 45 us into P1, after the transfer of the P2 before it.
.control
save v(OUT) v(SUM)
tran 0.1u 3400u 0 0.1u
meas tran o2 find v(OUT) at=245u
meas tran o3 find v(OUT) at=445u
meas tran o4 find v(OUT) at=545u
meas tran sum_max max v(SUM) from=200u to=600u
meas tran sum_min min v(SUM) from=200u to=600u
meas tran out_max max v(OUT) from=200u to=600u
let window_up_mv = 1000*(o3 - o2)
let window_mv = 1000*(o4 - o3)
let sum_exc_mv = 1000*max(sum_max - 1.3, 1.3 - sum_min)
let a = vector(14)
let b = vector(14)
let k = 0
while k < 14
  let ta = 645e-6 + 200e-6*k
  let tb = ta + 100e-6
  meas tran va find v(OUT) at=$&ta
  meas tran vb find v(OUT) at=$&tb
  let a[k] = va
  let b[k] = vb
  let k = k + 1
end
let x = vector(7)
let x = 0.1 + 0.15*x
let s1 = 1000*(b[0,6] - a[0,6])
let s0 = 1000*(b[7,13] - a[7,13])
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
let step_mv_fs = s1[6]
let step_mv_fs_r0 = s0[6]
print x s1 s0 r1 r0
print range_ratio nonlin_pct step_mv_fs step_mv_fs_r0 window_mv window_up_mv
print sum_exc_mv out_max
.endc
.end
