powerup  electrode charge from a supply ramp with VDDD late
* ----------------------------------------------------------------------------
* powerup.sp  electrode charge while the supplies come up
* ----------------------------------------------------------------------------

* Copy r sees the VDD ramp with its latches free. Copies a and b start with
* VDD already up and every latch set hard by .ic, each one way in a and the
* other in b: a holds Cath high, b holds Anod and Zero high. Only the clamps
* can hold Cath and Anod low and Zero high until VDDD arrives.
* Their electrodes start discharged, as the driver's off state leaves them.

* ---- Supplies, VDD first and VDDD 200 us late ----
vdd      vdd      0        pwl(0 0 20u {vdd})
vddh     vddh     0        {vdd}
vddd     vddd     0        pwl(0 0 220u 0 240u {vddd})
visel    iselin   0        pwl(0 0 20u {vdd})
risel    iselin   isel     10k
viselh    iselh    0        {vdd}

* ---- Sequencer outputs in reset, rising with VDDD ----
vzs      zs       0        pwl(0 0 220u 0 240u {vddd})
rzs      zs       zl       1k
rcs      cl       0        1k
ras      al       0        1k

* ---- Electrode return ----
vmids    vmids    0        pwl(0 0 20u {vdd/2})
rmid     vmids    vmid     100
vmidh    vmidhs   0        {vdd/2}
rmidh    vmidhs   vmidh    100

* ---- Copy r: supply ramp ----
iirefr   irefr    0        pwl(0 0 20u 1u)
rirefr   irefr    0        100meg
cirefr   irefr    0        1p
xbiasr   vdd 0 irefr pbr nbr idrvr bias
xpwrokr  vdd 0 vddd pbr vokr pwrok
xzeror   vdd 0 vddd zl vokr zeror lvluph
xcathr   vdd 0 vddd cl vokr cathr lvlup
xanodr   vdd 0 vddd al vokr anodr lvlup
xdrvr    vdd 0 idrvr elecr vmid cathr anodr zeror isel drv
velecr   elecr    er1      0
relecr   er1      er2      10k
celecr   er2      vmid     100n

* ---- Copy a: Cath latch high, Anod and Zero latches low ----
iirefa   irefa    0        1u
rirefa   irefa    0        100meg
cirefa   irefa    0        1p
xbiasa   vddh 0 irefa pba nba idrva bias
xpwrokh  vddh 0 vddd pba vokh pwrok
xzeroa   vddh 0 vddd zl vokh zeroa lvluph
xcatha   vddh 0 vddd cl vokh catha lvlup
xanoda   vddh 0 vddd al vokh anoda lvlup
xdrva    vddh 0 idrva eleca vmidh catha anoda zeroa iselh drv
veleca   eleca    ea1      0
releca   ea1      ea2      10k
celeca   ea2      vmidh    100n
.ic v(eleca)={vdd/2} v(ea1)={vdd/2} v(ea2)={vdd/2}
.ic v(xzeroa.q)=0 v(xzeroa.qb)={vdd} v(xcatha.q)={vdd} v(xcatha.qb)=0 v(xanoda.q)=0 v(xanoda.qb)={vdd}

* ---- Copy b: Cath latch low, Anod and Zero latches high ----
iirefb   irefb    0        1u
rirefb   irefb    0        100meg
cirefb   irefb    0        1p
xbiasb   vddh 0 irefb pbb nbb idrvb bias
xzerob   vddh 0 vddd zl vokh zerob lvluph
xcathb   vddh 0 vddd cl vokh cathb lvlup
xanodb   vddh 0 vddd al vokh anodb lvlup
xdrvb    vddh 0 idrvb elecb vmidh cathb anodb zerob iselh drv
velecb   elecb    eb1      0
relecb   eb1      eb2      10k
celecb   eb2      vmidh    100n
.ic v(elecb)={vdd/2} v(eb1)={vdd/2} v(eb2)={vdd/2}
.ic v(xzerob.q)={vdd} v(xzerob.qb)=0 v(xcathb.q)=0 v(xcathb.qb)={vdd} v(xanodb.q)={vdd} v(xanodb.qb)=0

.tran 0.5u 500u
.control
save i(velecr) i(veleca) i(velecb) v(vokr) v(vokh) v(vddd) v(cathr) v(anodr) v(catha) v(anoda) v(cathb) v(anodb)
+ v(xcatha.q) v(xcatha.qb) v(xanodb.q) v(xanodb.qb)
run

* Latch states at 200 us, VDD up and VDDD still absent
let split_a = v(xcatha.q) - v(xcatha.qb)
let split_b = v(xanodb.q) - v(xanodb.qb)
meas tran latch_a find split_a at=200u
meas tran latch_b find split_b at=200u

* Largest charge moved into any electrode
let charge_r = abs(integ(i(velecr)))
let charge_a = abs(integ(i(veleca)))
let charge_b = abs(integ(i(velecb)))
let q_nc = 1e9*vecmax(charge_r)
if vecmax(charge_a) > vecmax(charge_r)
  let q_nc = 1e9*vecmax(charge_a)
end
if 1e9*vecmax(charge_b) > q_nc
  let q_nc = 1e9*vecmax(charge_b)
end
echo "q_nc = $&q_nc"
meas tran vddd_at_vok find v(vddd) when v(vokr)=1.5 rise=1
meas tran enable_peak_r max v(cathr) from=0 to=500u
meas tran enable_peak_a max v(catha) from=0 to=500u
meas tran enable_peak_b max v(anodb) from=0 to=230u
.endc
.end
