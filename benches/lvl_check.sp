lvl_check  level shifter delays at the supply extremes
* ----------------------------------------------------------------------------
* lvl_check.sp  up and down shifter delays
* ----------------------------------------------------------------------------

* ---- Up shifter, VDDD 1.08 V against VDD 3.6 V ----
* The up shifter's supplies stay at these values at every corner, because the
* latch flips hardest with the lowest VDDD against the highest VDD. Only the
* process and temperature follow the corner, so lvlup_high reads 3.6 V even
* where the corner's VDD is 3.0 V.
vhigh    vhigh    0        3.6
vlow     vlow     0        1.08
vokup    okup     0        3.6
vaup     aups     0        pulse(0 1.08 1u 20n 20n 5u 10u)
raup     aups     aup      1k
xup      vhigh 0 vlow aup okup yup lvlup
cyup     yup      0        50f

* ---- Down shifter at the corner's supplies ----
* Delays count from the input crossing VDDD/2, where the first inverter switches.
vdd      vdd      0        {vdd}
vddd     vddd     0        {vddd}
vadn     adns     0        pulse(0 {vdd} 1u 20n 20n 5u 10u)
radn     adns     adn      1k
xdn      vddd 0 adn ydn lvldn
cydn     ydn      0        10f

.tran 2n 12u
.meas tran up_rise        trig v(aup) val=0.54 rise=1 targ v(yup) val=1.8 rise=1
.meas tran up_fall        trig v(aup) val=0.54 fall=1 targ v(yup) val=1.8 fall=1
.meas tran down_rise      trig v(adn) val='vddd/2' rise=1 targ v(ydn) val='vddd/2' rise=1
.meas tran down_fall      trig v(adn) val='vddd/2' fall=1 targ v(ydn) val='vddd/2' fall=1
.meas tran lvlup_rise_ns  param='up_rise*1e9'
.meas tran lvlup_fall_ns  param='up_fall*1e9'
.meas tran lvldn_rise_ns  param='down_rise*1e9'
.meas tran lvldn_fall_ns  param='down_fall*1e9'
.meas tran lvlup_high     find v(yup) at=5u
.meas tran lvldn_high     find v(ydn) at=5u
.end
