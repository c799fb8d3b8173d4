* mlc_tspc16: divide-by-16, four TSPC toggle stages

* Stages 2 and 4 are the complementary (falling-edge) TSPC toggle. Each stage then hands on
* its fast edge (q1 fall, q2 rise, q3 fall, q4 rise) and fdiv rises about 120 ps sooner than
* with four rising-edge stages.

.subckt mlc_tspc16 ck_cmos fdiv vdd vss

* stage 1, rising edge of ck_cmos
xp11 first1 q1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xp12 a1 ck_cmos first1 vdd sg13_lv_pmos w=1.0u l=0.13u
xn11 a1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp13 b1 ck_cmos vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xn12 b1 a1 second1 vss sg13_lv_nmos w=1.0u l=0.13u
xn13 second1 ck_cmos vss vss sg13_lv_nmos w=1.0u l=0.13u
xp14 q1 b1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn14 q1 ck_cmos third1 vss sg13_lv_nmos w=1.0u l=0.13u
xn15 third1 b1 vss vss sg13_lv_nmos w=1.0u l=0.13u

* stage 2, falling edge of q1
xn21 first2 q2 vss vss sg13_lv_nmos w=0.7u l=0.13u
xn22 a2 q1 first2 vss sg13_lv_nmos w=0.7u l=0.13u
xp21 a2 q2 vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xn23 b2 q1 vss vss sg13_lv_nmos w=0.7u l=0.13u
xp22 b2 a2 second2 vdd sg13_lv_pmos w=1.8u l=0.13u
xp23 second2 q1 vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xn24 q2 b2 vss vss sg13_lv_nmos w=0.7u l=0.13u
xp24 q2 q1 third2 vdd sg13_lv_pmos w=1.8u l=0.13u
xp25 third2 b2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u

* stage 3, rising edge of q2
xp31 first3 q3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xp32 a3 q2 first3 vdd sg13_lv_pmos w=1.0u l=0.13u
xn31 a3 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp33 b3 q2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xn32 b3 a3 second3 vss sg13_lv_nmos w=1.0u l=0.13u
xn33 second3 q2 vss vss sg13_lv_nmos w=1.0u l=0.13u
xp34 q3 b3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn34 q3 q2 third3 vss sg13_lv_nmos w=1.0u l=0.13u
xn35 third3 b3 vss vss sg13_lv_nmos w=1.0u l=0.13u

* stage 4, falling edge of q3
xn41 first4 q4 vss vss sg13_lv_nmos w=0.7u l=0.13u
xn42 a4 q3 first4 vss sg13_lv_nmos w=0.7u l=0.13u
xp41 a4 q4 vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xn43 b4 q3 vss vss sg13_lv_nmos w=0.7u l=0.13u
xp42 b4 a4 second4 vdd sg13_lv_pmos w=1.8u l=0.13u
xp43 second4 q3 vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xn44 q4 b4 vss vss sg13_lv_nmos w=0.7u l=0.13u
xp44 q4 q3 third4 vdd sg13_lv_pmos w=1.8u l=0.13u
xp45 third4 b4 vdd vdd sg13_lv_pmos w=1.8u l=0.13u

* output buffer, fanout about 3 into 25 fF
xp51 q4bar q4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xn51 q4bar q4 vss vss sg13_lv_nmos w=1.2u l=0.13u
xp52 fdiv q4bar vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2
xn52 fdiv q4bar vss vss sg13_lv_nmos w=3.8u l=0.13u ng=2

* estimated wire loads
cw1 q1 vss 1f
cw2 q2 vss 1f
cw3 q3 vss 1f
cw4 q4 vss 1f
cw5 q4bar vss 1f

.ends mlc_tspc16
