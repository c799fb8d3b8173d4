* mlc_inj: switched-tail NMOS pair steering a current burst into the tank

.subckt mlc_inj pulse_p pulse_n tank_p tank_n ibias vdd vss

* bias, 20 uA at 20 uA/um, L 0.26u for mirror accuracy (own sweep)
xm_d ibias ibias vss vss sg13_lv_nmos w=1u l=0.26u
* Decouple the mirror gate, because the tail drain jumps by about 0.2 V at every pulse.
xc_b ibias vss cap_cmim w=15u l=15u

* tail, 1:130 for 2.6 mA
* The ratio sets beta. It puts beta64 near 0.19 at typical and keeps beta50, which runs 1.3 times
* higher for the same burst, under 0.25 at fast_cold.
xm_t tail ibias vss vss sg13_lv_nmos w=1u l=0.26u m=130

* tail switch on pulse_p, so the pair draws nothing between pulses; 32u leaves the mirror 0.2 V
xm_s cs pulse_p tail vss sg13_lv_nmos w=32u l=0.13u ng=8

* pair, 32u so that the common source stays near 0.35 V with the gate at vdd
xm_p tank_p pulse_p cs vss sg13_lv_nmos w=32u l=0.13u ng=8
xm_n tank_n pulse_n cs vss sg13_lv_nmos w=32u l=0.13u ng=8

* estimated wire loads
cw_cs cs vss 5f
cw_tail tail vss 5f

.ends mlc_inj
