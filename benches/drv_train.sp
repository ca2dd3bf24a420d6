drv_train  residual charge of pulses at the highest rate
* ----------------------------------------------------------------------------
* drv_train.sp  electrode residual over a pulse train at 476 Hz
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
* Cathodic 500 us, gap 100 us, anodic 500 us, Zero 1000 us, every 2.1 ms.
* Zero falls as the next cathodic phase rises, as the sequencer's registers
* switch them on one clock edge.
vzs      zs       0        pulse({vddd} 0 30u 20n 20n 1099.98u 2100u)
vcs      cs       0        pulse(0 {vddd} 30u 20n 20n 499.98u 2100u)
vas      as       0        pulse(0 {vddd} 630u 20n 20n 499.98u 2100u)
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

* The residual is a few hundredths of a percent of the phase charge, so the
* tolerance is drv_balance's: reltol 1e-4 places each phase onset to well
* under a microsecond. The 50 ns step limit, with which the recorded figures
* were made, resolves the onsets (drv_balance now steps at 200 ns). At slow
* the seventh anodic onset stopped with the step collapsed on VDDD's branch
* current under the default abstol; the electrode's 100 nF stamps a large
* conductance at a short step, so abstol is 1e-10, as in the chain.
.option reltol=1e-4 abstol=1e-10
.tran 1u 16.84m 0 50n
.control
save v(e2) v(vmid) i(velec)
run

* Residual just before each Zero, 100 nF times the capacitor voltage. A
* failed measure keeps the old vector, so each pulse's is cleared first.
let vcap = v(e2) - v(vmid)
let pulses = 8
let k = 0
let held = 0
let residual = 0
while k < pulses
  unlet held residual
  let k1 = k + 1
  let before = 1130u + k*2100u
  meas tran held find vcap at=$&before
  let residual = 100*held
  set n = "$&k1"
  echo "residual_{$n}_nc = $&residual"
  let k = k + 1
end
echo "residual_nc = $&residual"
.endc
.end
