drv_balance  charge balance of one biphasic pulse
* ----------------------------------------------------------------------------
* drv_balance.sp  charge balance and headroom of the driver
* ----------------------------------------------------------------------------

* ---- Supplies and bias ----
vdd      vdd      0        {vdd}
vddd     vddd     0        {vddd}
iiref    iref     0        1u
riref    iref     0        100meg
ciref    iref     0        1p
xbias    vdd 0 iref pb nb idrv bias
xpwrok   vdd 0 vddd pb vok pwrok
visel    iselin   0        {isel*vdd}
risel    iselin   isel     10k

* ---- Sequencer outputs on VDDD, 20 ns edges, 1 kOhm ----
vzs      zs       0        pwl(0 {vddd} 20u {vddd} 20.02u 0 1130u 0 1130.02u {vddd})
vcs      cs       0        pwl(0 0 30u 0 30.02u {vddd} 530u {vddd} 530.02u 0)
vas      as       0        pwl(0 0 630u 0 630.02u {vddd} 1130u {vddd} 1130.02u 0)
rzs      zs       zl       1k
rcs      cs       cl       1k
ras      as       al       1k

* ---- Up shifters and driver, as in the channel ----
xzero    vdd 0 vddd zl vok zero lvluph
xcath    vdd 0 vddd cl vok cath lvlup
xanod    vdd 0 vddd al vok anod lvlup
xdrv     vdd 0 idrv elec vmid cath anod zero isel drv

* ---- Electrode and return ----
velec    elec     e1       0
relec    e1       e2       10k
celec    e2       vmid     100n
vmids    vmids    0        {vdd/2}
rmid     vmids    vmid     100

* The imbalance is read to hundredths of a percent of the phase charge. Under
* the default relative tolerance of 1e-3 the anodic turn-on at tt came about
* 1 us late in the solution (0.36 % against 0.006 %), so it is tightened tenfold.
.option reltol=1e-4
* A 200 ns step limit resolves the current at each onset for the edge figures.
* At tt it gave the imbalance within 0.0003 % and the edge ratio within 0.001
* of a 50 ns limit, in a third of the time.
.tran 1u 1200u 0 200n
.control
save i(velec) v(cath) v(anod) v(zero) v(elec) v(vdd) v(isel)
+ v(xdrv.sink1) v(xdrv.sink2) v(xdrv.source1) v(xdrv.source2)
+ @n.xdrv.xm10.nsg13_hv_nmos[vdss] @n.xdrv.xm11.nsg13_hv_nmos[vdss]
+ @n.xdrv.xm12.nsg13_hv_nmos[vdss] @n.xdrv.xm13.nsg13_hv_nmos[vdss]
+ @n.xdrv.xm14.nsg13_hv_pmos[vdss] @n.xdrv.xm15.nsg13_hv_pmos[vdss]
+ @n.xdrv.xm16.nsg13_hv_pmos[vdss] @n.xdrv.xm17.nsg13_hv_pmos[vdss]
run

* Trace for the charge measurement
let ielec = i(velec)
let cath = v(cath)
let anod = v(anod)
let zero = v(zero)
set wr_singlescale
set wr_vecnames
wrdata balance.txt ielec cath anod zero

* Headroom above VDSAT of the active output devices, settled part of each phase
let sink_main = v(xdrv.sink1) - @n.xdrv.xm10.nsg13_hv_nmos[vdss]
let sink_cascode = v(elec) - v(xdrv.sink1) - @n.xdrv.xm11.nsg13_hv_nmos[vdss]
let source_main = v(vdd) - v(xdrv.source1) - @n.xdrv.xm14.nsg13_hv_pmos[vdss]
let source_cascode = v(xdrv.source1) - v(elec) - @n.xdrv.xm15.nsg13_hv_pmos[vdss]
meas tran m1 min sink_main from=40u to=530u
meas tran m2 min sink_cascode from=40u to=530u
meas tran m3 min source_main from=640u to=1130u
meas tran m4 min source_cascode from=640u to=1130u
let margin = m1
if m2 < margin
  let margin = m2
end
if m3 < margin
  let margin = m3
end
if m4 < margin
  let margin = m4
end

* The ISEL units count only when they are switched in
if v(isel)[0] > v(vdd)[0]/2
  let sink2_main = v(xdrv.sink2) - @n.xdrv.xm12.nsg13_hv_nmos[vdss]
  let sink2_cascode = v(elec) - v(xdrv.sink2) - @n.xdrv.xm13.nsg13_hv_nmos[vdss]
  let source2_main = v(vdd) - v(xdrv.source2) - @n.xdrv.xm16.nsg13_hv_pmos[vdss]
  let source2_cascode = v(xdrv.source2) - v(elec) - @n.xdrv.xm17.nsg13_hv_pmos[vdss]
  meas tran m5 min sink2_main from=40u to=530u
  meas tran m6 min sink2_cascode from=40u to=530u
  meas tran m7 min source2_main from=640u to=1130u
  meas tran m8 min source2_cascode from=640u to=1130u
  if m5 < margin
    let margin = m5
  end
  if m6 < margin
    let margin = m6
  end
  if m7 < margin
    let margin = m7
  end
  if m8 < margin
    let margin = m8
  end
end
let margin_mv = 1000*margin
echo "margin_mv = $&margin_mv"
.endc
.end
