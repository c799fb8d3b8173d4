* mlc_qdiv: CML divide-by-2 with quadrature outputs, clocked from the tank

.subckt mlc_qdiv tank_p tank_n i_p i_n q_p q_n ibias vdd vss

* bias
* 10 uA/um at L 0.26u, gm/ID 12 (nmos table), copied 1:1 to a PMOS mirror.
xmb1 ibias ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1
xmb2 pb ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1
xmb3 pb pb vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1
xmb4 vb pb vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1

* clock gate bias
* 43 uA/um, the clock devices' average density (nmos table, gm/ID 7.7), so each
* 12u clock device carries about 26 times the 20 uA.
xmb5 vb vb vss vss sg13_lv_nmos w=0.46u l=0.13u ng=1
xcb vb vss cap_cmim w=10u l=10u

* clock coupling from the tank
* The tank sits at vdd, too high for the clock pair, so it is coupled through 96 fF
* and biased at vb through 10 kohm (260 MHz corner).
xcc1 tank_p ckg_p cap_cmim w=8u l=8u
xcc2 tank_n ckg_n cap_cmim w=8u l=8u
xrb1 vb ckg_p vss rppd w=0.5u l=20u
xrb2 vb ckg_n vss rppd w=0.5u l=20u

* master latch, tracks while tank_p is high
* The clock pair has no tail source, because a tail leaves too little headroom at
* slow_hot. The clock devices mirror vb instead, and their current moves by about
* -3 % and +6 % at 0.3 and 0.5 V of tank swing.
* Pairs at 54 uA/um when on (gm/ID 6.6, fT 36 GHz, nmos table), 540 ohm loads
* for about 0.53 V differential amplitude at typical.
xrm1 vdd i_p vss rppd w=2u l=4u
xrm2 vdd i_n vss rppd w=2u l=4u
xmm1 i_n q_n smd vss sg13_lv_nmos w=12u l=0.13u ng=6
xmm2 i_p q_p smd vss sg13_lv_nmos w=12u l=0.13u ng=6
xmm3 i_n i_p sml vss sg13_lv_nmos w=12u l=0.13u ng=6
xmm4 i_p i_n sml vss sg13_lv_nmos w=12u l=0.13u ng=6
xmm5 smd ckg_p vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xmm6 sml ckg_n vss vss sg13_lv_nmos w=12u l=0.13u ng=6

* slave latch, tracks while tank_n is high
xrs1 vdd q_p vss rppd w=2u l=4u
xrs2 vdd q_n vss rppd w=2u l=4u
xms1 q_n i_p ssd vss sg13_lv_nmos w=12u l=0.13u ng=6
xms2 q_p i_n ssd vss sg13_lv_nmos w=12u l=0.13u ng=6
xms3 q_n q_p ssl vss sg13_lv_nmos w=12u l=0.13u ng=6
xms4 q_p q_n ssl vss sg13_lv_nmos w=12u l=0.13u ng=6
xms5 ssd ckg_n vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xms6 ssl ckg_p vss vss sg13_lv_nmos w=12u l=0.13u ng=6

* dummy converter input on Q
* Keep these devices equal to the input stage of mlc_cml2cmos.
* q_n takes the diode side, the place of i_p in the converter. Connected straight,
* the I-to-Q spacing was 0.46 degree short on rising crossings and 0.43 long on falling.
xmd1 dda q_n dsc vss sg13_lv_nmos w=2u l=0.13u ng=1
xmd2 ddb q_p dsc vss sg13_lv_nmos w=2u l=0.13u ng=1
xrdt dsc vss vss rppd w=0.5u l=2u
xmd3 dda dda vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xmd4 ddb dda vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xmd5 dx1 ddb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmd6 dx1 ddb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* estimated wire loads
cw1 tank_p vss 4f
cw2 tank_n vss 4f
cw3 ckg_p vss 3f
cw4 ckg_n vss 3f
cw5 i_p vss 12f
cw6 i_n vss 12f
cw7 q_p vss 12f
cw8 q_n vss 12f
cw9 smd vss 1f
cw10 sml vss 1f
cw11 ssd vss 1f
cw12 ssl vss 1f
cw13 q_p vss 3f
cw14 q_n vss 3f
cw15 dsc vss 1f
cw16 dda vss 1f
cw17 ddb vss 1f
cw18 dx1 vss 1f
.ends mlc_qdiv
