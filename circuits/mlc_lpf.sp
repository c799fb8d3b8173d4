* mlc_lpf: passive second-order loop filter, returned to vdd

.subckt mlc_lpf vctrl vdd vss

* zero resistor, 20 kOhm
xr1 vctrl zero vss rppd w=2u l=155u

* integrating capacitor, four plates of 8 pF
xc11 zero vdd cap_cmim w=73u l=73u
xc12 zero vdd cap_cmim w=73u l=73u
xc13 zero vdd cap_cmim w=73u l=73u
xc14 zero vdd cap_cmim w=73u l=73u

* ripple capacitor, 2 pF
xc2 vctrl vdd cap_cmim w=36.5u l=36.5u

* estimated wire loads
cw1 vctrl 0 20f
cw2 zero 0 10f

.ends mlc_lpf
