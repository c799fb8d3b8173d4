* mlc_lanes: clock load of four receive lanes on one driver output pair
.subckt mlc_lanes in_p in_n vdd vss

* estimated wire load
* 300 um of 1 um mid-level metal per side (0.103 ohm/sq, about 0.2 fF/um with its shields),
* as four pi sections of 75 um with one lane tapped at the end of each.
rw1p in_p tap1_p 7.7
rw2p tap1_p tap2_p 7.7
rw3p tap2_p tap3_p 7.7
rw4p tap3_p far_p 7.7
cw0p in_p vss 7.5f
cw1p tap1_p vss 15f
cw2p tap2_p vss 15f
cw3p tap3_p vss 15f
cw4p far_p vss 7.5f
rw1n in_n tap1_n 7.7
rw2n tap1_n tap2_n 7.7
rw3n tap2_n tap3_n 7.7
rw4n tap3_n far_n 7.7
cw0n in_n vss 7.5f
cw1n tap1_n vss 15f
cw2n tap2_n vss 15f
cw3n tap3_n vss 15f
cw4n far_n vss 7.5f

* sampler tail bias, about 55 uA
xrbias vdd bias vss rppd w=0.5u l=26u
xmbias bias bias vss vss sg13_lv_nmos w=2u l=0.26u

* two samplers a lane, each a clock pair of 4u/0.13u on a 220 uA tail
* The clock drains go straight to vdd in place of the track and latch pairs above them. Both are
* AC ground for the gate's Miller charge, and the lock run needs the fewer devices.
* The eight samplers share one tail of eight units. The taps are within 2 ps of each other, so the
* tails moved together anyway, and the driver bench reads the same to four digits.
xck1p vdd tap1_p tail vss sg13_lv_nmos w=4u l=0.13u m=2
xck1n vdd tap1_n tail vss sg13_lv_nmos w=4u l=0.13u m=2
xck2p vdd tap2_p tail vss sg13_lv_nmos w=4u l=0.13u m=2
xck2n vdd tap2_n tail vss sg13_lv_nmos w=4u l=0.13u m=2
xck3p vdd tap3_p tail vss sg13_lv_nmos w=4u l=0.13u m=2
xck3n vdd tap3_n tail vss sg13_lv_nmos w=4u l=0.13u m=2
xck4p vdd far_p tail vss sg13_lv_nmos w=4u l=0.13u m=2
xck4n vdd far_n tail vss sg13_lv_nmos w=4u l=0.13u m=2
xtail tail bias vss vss sg13_lv_nmos w=8u l=0.26u m=8
.ends mlc_lanes
