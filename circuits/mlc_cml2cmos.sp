* mlc_cml2cmos: CML clock to rail-to-rail CMOS clock for the feedback divider

.subckt mlc_cml2cmos i_p i_n ck_cmos vdd vss

* input pair
* The tail resistor sets about 67 uA a side from the divider's common mode
* (34 uA/um, gm/ID 8, nmos table), so no bias line is needed.
xm1 da i_p sc vss sg13_lv_nmos w=2u l=0.13u ng=1
xm2 db i_n sc vss sg13_lv_nmos w=2u l=0.13u ng=1
xrt sc vss vss rppd w=0.5u l=2u

* mirror load
* 22 uA/um, gm/ID 7.4 (pmos table), which puts db near the first inverter's threshold.
xm3 da da vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xm4 db da vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

* inverters
* Minimum-ratio 1u/2u pair, enough for the TSPC stage's 6 fF of clock gates.
xm5 x1 db vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm6 x1 db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm7 ck_cmos x1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm8 ck_cmos x1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* estimated wire loads
cw1 i_p vss 3f
cw2 i_n vss 3f
cw3 sc vss 1f
cw4 da vss 1f
cw5 db vss 1f
cw6 x1 vss 1f
.ends mlc_cml2cmos
