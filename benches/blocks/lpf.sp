mlc_lpf bench: admittance at vctrl, R, C1 and C2 extracted
* cells: mlc_lpf

vdd vdd 0 {vdd}
vtest vctrl 0 dc 0.6 ac 1

xdut vctrl vdd 0 mlc_lpf

.control
ac dec 20 100 1g

* Im(Y)/w tends to C1 + C2 at low frequency and to C2 at high frequency, where Re(Y) is 1/R
let y = -i(vtest)
let w = 2*pi*frequency
let cap = imag(y)/w
let g = real(y)
meas ac ctotal find cap at=1k
meas ac chigh find cap at=100meg
meas ac ghigh find g at=100meg
let r_kohm = 1e-3/ghigh
let c2_pf = chigh*1e12
let c1_pf = (ctotal - chigh)*1e12
let zero_khz = 1/(2*pi*1e3*r_kohm*c1_pf*1e-12)/1e3
let pole_mhz = (c1_pf + c2_pf)/(2*pi*1e3*r_kohm*c1_pf*c2_pf*1e-12)/1e6
print r_kohm c1_pf c2_pf zero_khz pole_mhz
.endc

.end
