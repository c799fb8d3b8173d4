mlc_tspc16 bench: ratio, duty, delay and current at 3.2 and 2.5 GHz, start from odd states
* cells: mlc_tspc16

.param edge=40p

* supplies
vdut vdd_dut 0 {vdd}
vdrv vdd_drv 0 {vdd}
vpwr vdd_pwr 0 {vdd}
vramp vdd_ramp 0 pwl(0 0 1n {vdd})

* clock: 40 ps source edges into a kit inverter, as the converter output stage
vck ck_src 0 pulse(0 {vdd} 0 {edge} {edge} 116.25p 312.5p)
xdrv ck_cmos ck_src vdd_drv 0 sg13g2_inv_2
cwck ck_cmos 0 4f

xdut ck_cmos fdiv vdd_dut 0 mlc_tspc16

* load: PFD 3.7 fF, arbiter 24.6 fF and counter flip-flop about 3 fF, and their wire
cload fdiv 0 31f
cwire fdiv 0 10f

* copies started from contradictory dynamic states, and one on a ramping supply
xdrv1 ck1 ck_src vdd_drv 0 sg13g2_inv_2
xdrv2 ck2 ck_src vdd_drv 0 sg13g2_inv_2
xdrv3 ck3 ck_src vdd_drv 0 sg13g2_inv_2
xdrv4 ck4 ck_src vdd_ramp 0 sg13g2_inv_2
xstart1 ck1 fdiv1 vdd_pwr 0 mlc_tspc16
xstart2 ck2 fdiv2 vdd_pwr 0 mlc_tspc16
xstart3 ck3 fdiv3 vdd_pwr 0 mlc_tspc16
xstart4 ck4 fdiv4 vdd_ramp 0 mlc_tspc16
cload1 fdiv1 0 41f
cload2 fdiv2 0 41f
cload3 fdiv3 0 41f
cload4 fdiv4 0 41f
.ic v(xstart1.sample1)=0 v(xstart1.evaluate1)=0 v(xstart1.q1)=0 v(xstart1.sample2)=0 v(xstart1.evaluate2)=0 v(xstart1.q2)=0
+ v(xstart1.sample3)=0 v(xstart1.evaluate3)=0 v(xstart1.q3)=0 v(xstart1.sample4)=0 v(xstart1.evaluate4)=0 v(xstart1.q4)=0
.ic v(xstart2.sample1)={vdd} v(xstart2.evaluate1)=0 v(xstart2.q1)={vdd} v(xstart2.sample2)={vdd} v(xstart2.evaluate2)=0 v(xstart2.q2)={vdd}
+ v(xstart2.sample3)={vdd} v(xstart2.evaluate3)=0 v(xstart2.q3)={vdd} v(xstart2.sample4)={vdd} v(xstart2.evaluate4)=0 v(xstart2.q4)={vdd}
.ic v(xstart3.sample1)=0 v(xstart3.evaluate1)={vdd} v(xstart3.q1)={vdd} v(xstart3.sample2)={vdd} v(xstart3.evaluate2)={vdd} v(xstart3.q2)=0
+ v(xstart3.sample3)=0 v(xstart3.evaluate3)=0 v(xstart3.q3)=0 v(xstart3.sample4)={vdd} v(xstart3.evaluate4)={vdd} v(xstart3.q4)={vdd}

.tran 5p 32n

.control
* 3.2 GHz
run
let half = 0.5 * v(vdd_dut)[0]
meas tran period trig v(fdiv) val=$&half rise=2 targ v(fdiv) val=$&half rise=6
meas tran trise when v(fdiv)=$&half rise=2
meas tran tfall when v(fdiv)=$&half fall=1 td=$&trise
let high = tfall - trise
meas tran idd avg i(vdut) from=10n to=30n
meas tran tfdiv when v(fdiv)=$&half rise=5
meas tran tq3 when v(xdut.q3)=$&half cross=last to=$&tfdiv
meas tran tq2 when v(xdut.q2)=$&half cross=last to=$&tq3
meas tran tq1 when v(xdut.q1)=$&half cross=last to=$&tq2
meas tran tck when v(ck_cmos)=$&half rise=last to=$&tq1
meas tran period1 trig v(fdiv1) val=$&half rise=3 targ v(fdiv1) val=$&half rise=5
meas tran period2 trig v(fdiv2) val=$&half rise=3 targ v(fdiv2) val=$&half rise=5
meas tran period3 trig v(fdiv3) val=$&half rise=3 targ v(fdiv3) val=$&half rise=5
meas tran period4 trig v(fdiv4) val=$&half rise=3 targ v(fdiv4) val=$&half rise=5
let ratio64 = period / 4 / 312.5p
let duty64_pct = 100 * high / (period / 4)
let delay64_ps = 1e12 * (tfdiv - tck)
let supply64_ua = -1e6 * idd
let power64_uw = 1e6 * abs(idd) * 2 * half
let start_ratio_min = min(vecmin(period1), min(vecmin(period2), min(vecmin(period3), vecmin(period4)))) / 2 / 312.5p
let start_ratio_max = max(vecmax(period1), max(vecmax(period2), max(vecmax(period3), vecmax(period4)))) / 2 / 312.5p
print ratio64 duty64_pct delay64_ps supply64_ua power64_uw start_ratio_min start_ratio_max

* 2.5 GHz
let high_level = 2 * half
alter @vck[pulse] = [ 0 $&high_level 0 40p 40p 160p 400p ]
run
let half = 0.5 * v(vdd_dut)[0]
meas tran period trig v(fdiv) val=$&half rise=2 targ v(fdiv) val=$&half rise=4
meas tran trise when v(fdiv)=$&half rise=2
meas tran tfall when v(fdiv)=$&half fall=1 td=$&trise
let high = tfall - trise
meas tran idd avg i(vdut) from=10n to=30n
meas tran tfdiv when v(fdiv)=$&half rise=3
meas tran tq3 when v(xdut.q3)=$&half cross=last to=$&tfdiv
meas tran tq2 when v(xdut.q2)=$&half cross=last to=$&tq3
meas tran tq1 when v(xdut.q1)=$&half cross=last to=$&tq2
meas tran tck when v(ck_cmos)=$&half rise=last to=$&tq1
let ratio50 = period / 2 / 400p
let duty50_pct = 100 * high / (period / 2)
let delay50_ps = 1e12 * (tfdiv - tck)
let supply50_ua = -1e6 * idd
print ratio50 duty50_pct delay50_ps supply50_ua
.endc

.end
