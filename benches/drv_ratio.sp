drv_ratio  DC current ratio of the driver's two phases
* ----------------------------------------------------------------------------
* drv_ratio.sp  anodic over cathodic DC current of the driver
* ----------------------------------------------------------------------------

* The instances and their order are those of drv_balance, so that a sample
* of one seed draws the same mismatch in both benches.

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

* ---- Sequencer outputs, cathodic phase then anodic, 20 ns edges ----
vzs      zs       0        0
vcs      cs       0        pwl(0 {vddd} 200u {vddd} 200.02u 0)
vas      as       0        pwl(0 0 250u 0 250.02u {vddd})
rzs      zs       zl       1k
rcs      cs       cl       1k
ras      as       al       1k

* ---- Up shifters and driver, as in the channel ----
xzero    vdd 0 vddd zl vok zero lvluph
xcath    vdd 0 vddd cl vok cath lvlup
xanod    vdd 0 vddd al vok anod lvlup
xdrv     vdd 0 idrv elec vmid cath anod zero isel drv

* ---- Electrode held at VMID ----
vhold    elec     0        {vdd/2}
vmids    vmids    0        {vdd/2}
rmid     vmids    vmid     100

.option reltol=1e-4
* A DC operating point of the anodic phase, solved after the cathodic one,
* settled in a mismatch sample with VCN near ground and the source off, so each
* phase is reached by a short transient from the cathodic operating point.
.tran 1u 450u
.control
save i(vhold)
run

* Mean current over the last 50 us of each phase
meas tran sink avg i(vhold) from=150u to=200u
meas tran source avg i(vhold) from=400u to=450u
let cath_ua = -1e6*sink
let anod_ua = 1e6*source
let ratio_err_pct = 100*(anod_ua/cath_ua - 1)
echo "cath_ua = $&cath_ua"
echo "anod_ua = $&anod_ua"
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
