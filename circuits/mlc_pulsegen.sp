* mlc_pulsegen: reference edge to a delayed, complementary injection pulse

.subckt mlc_pulsegen ref_buf inj_dly6 inj_dly5 inj_dly4 inj_dly3 inj_dly2 inj_dly1 inj_dly0 width_sel inj_en
+ pulse_p pulse_n vdd vss

* enable gate, drives 12 um of line driver in about 30 ps
xe_p1 go ref_buf vdd vdd sg13_lv_pmos w=2u l=0.13u
xe_p2 go inj_en vdd vdd sg13_lv_pmos w=2u l=0.13u
xe_n1 go ref_buf e_m vss sg13_lv_nmos w=2u l=0.13u
xe_n2 e_m inj_en vss vss sg13_lv_nmos w=2u l=0.13u

* Delay line. One node rises through the rppd for the reference edge and carries the whole bank, so
* the delay is a smooth function of the total capacitance and no carry shows a jump. The rppd (about
* 1.2 kOhm) sets most of the RC, which holds the corner spread of a step to 1.7 where an inverter
* driving cap_cmim alone gives 2.5.
* driver, about 300 Ohm, a fifth of the RC
xl_p dl go vdd vdd sg13_lv_pmos w=8u l=0.13u
xl_r dl nl vss rppd w=0.5u l=2.1u
* The reset skips the rppd, so the node is back at vss before the next edge at slow_hot with the whole
* bank on.
xl_n nl go vss vss sg13_lv_nmos w=4u l=0.13u

* bank, 2 fF units, 2.3 ps a unit at typical
* Switch widths follow the capacitance, so the off-state junction takes the same share of every bit.
xl_c6 nl b6 cap_cmim w=1.13u l=1.13u m=64
xl_s6 b6 inj_dly6 vss vss sg13_lv_nmos w=9.6u l=0.13u
xl_c5 nl b5 cap_cmim w=1.13u l=1.13u m=32
xl_s5 b5 inj_dly5 vss vss sg13_lv_nmos w=4.8u l=0.13u
xl_c4 nl b4 cap_cmim w=1.13u l=1.13u m=16
xl_s4 b4 inj_dly4 vss vss sg13_lv_nmos w=2.4u l=0.13u
xl_c3 nl b3 cap_cmim w=1.13u l=1.13u m=8
xl_s3 b3 inj_dly3 vss vss sg13_lv_nmos w=1.2u l=0.13u
xl_c2 nl b2 cap_cmim w=1.13u l=1.13u m=4
xl_s2 b2 inj_dly2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xl_c1 nl b1 cap_cmim w=1.13u l=1.13u m=2
xl_s1 b1 inj_dly1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xl_c0 nl b0 cap_cmim w=1.13u l=1.13u
xl_s0 b0 inj_dly0 vss vss sg13_lv_nmos w=0.15u l=0.13u

* read-out, skewed to trip low on the slow ramp
xr_p early_n nl vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xr_n early_n nl vss vss sg13_lv_nmos w=8u l=0.13u
* squaring, drives both output NANDs (28 um)
xe_p early early_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xe_n early early_n vss vss sg13_lv_nmos w=5u l=0.13u

* width delay
* The burst is 77 ps at typical with width_sel high. With width_sel low the extra cap widens it to
* 86 ps, short of half a 5.0 GHz period, because the wider burst put beta50 over 0.25 at fast_cold.
xw1_p dw early_n vdd vdd sg13_lv_pmos w=3u l=0.13u
xw1_n dw early_n vss vss sg13_lv_nmos w=1.5u l=0.13u
xw_r dw nw vss rppd w=0.5u l=0.5u
xw_c nw vss cap_cmim w=1.2u l=1.2u
xw_cs nw bw cap_cmim w=1.15u l=1.15u
xw_s bw wide vss vss sg13_lv_nmos w=1u l=0.13u
xw2_p late nw vdd vdd sg13_lv_pmos w=6u l=0.13u
xw2_n late nw vss vss sg13_lv_nmos w=3u l=0.13u
xw3_p late_n late vdd vdd sg13_lv_pmos w=2u l=0.13u
xw3_n late_n late vss vss sg13_lv_nmos w=1u l=0.13u
xw4_p late_d late_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xw4_n late_d late_n vss vss sg13_lv_nmos w=1u l=0.13u
xws_p wide width_sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xws_n wide width_sel vss vss sg13_lv_nmos w=0.3u l=0.13u

* pulse_p, high from early rising to late falling
* Drives 130 fF of pair and switch gate. Smaller devices left pulse_p at 0.92 V in a slow_hot pulse.
xx_p1 x early vdd vdd sg13_lv_pmos w=4u l=0.13u
xx_p2 x late vdd vdd sg13_lv_pmos w=4u l=0.13u
xx_n1 x early x_m vss sg13_lv_nmos w=12u l=0.13u ng=2
xx_n2 x_m late vss vss sg13_lv_nmos w=12u l=0.13u ng=2
xo_p pulse_p x vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
xo_n pulse_p x vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* pulse_n, low from one gate before pulse_p rises to two gates after it falls, so the pair's far side
* never conducts while the tail is on; drives 65 fF
xy_p1 pulse_n early vdd vdd sg13_lv_pmos w=6u l=0.13u
xy_p2 pulse_n late_d vdd vdd sg13_lv_pmos w=6u l=0.13u
xy_n1 pulse_n early y_m vss sg13_lv_nmos w=6u l=0.13u
xy_n2 y_m late_d vss vss sg13_lv_nmos w=6u l=0.13u

* estimated wire loads
cw_go go vss 1f
cw_dl dl vss 1f
cw_nl nl vss 5f
cw_en early_n vss 2f
cw_nw nw vss 1f
cw_x x vss 1f
cw_pp pulse_p vss 5f
cw_pn pulse_n vss 5f

.ends mlc_pulsegen
