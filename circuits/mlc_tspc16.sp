* mlc_tspc16: divide-by-16, four TSPC toggle stages

.subckt mlc_tspc16 ck_cmos fdiv vdd vss

* stage 1, rising edge of ck_cmos
* 1u on the clock keeps ck_cmos at 6 fF. A larger stage gained nothing in the delay sweep,
* because the clock edge slows with it.
xp11 first1 q1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xp12 sample1 ck_cmos first1 vdd sg13_lv_pmos w=1.0u l=0.13u
xn11 sample1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp13 evaluate1 ck_cmos vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xn12 evaluate1 sample1 second1 vss sg13_lv_nmos w=1.0u l=0.13u
xn13 second1 ck_cmos vss vss sg13_lv_nmos w=1.0u l=0.13u
xp14 q1 evaluate1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn14 q1 ck_cmos third1 vss sg13_lv_nmos w=1.0u l=0.13u
xn15 third1 evaluate1 vss vss sg13_lv_nmos w=1.0u l=0.13u

* stage 2, falling edge of q1
* Stages 2 and 4 are the complementary toggle, so that fdiv rises through the fast edge of
* every stage (q1 falls, q2 rises, q3 falls, q4 rises). This is 150 ps sooner than four
* rising-edge stages. The series PMOS are 1.8u, the NMOS 0.7u.
xn21 first2 q2 vss vss sg13_lv_nmos w=0.7u l=0.13u
xn22 sample2 q1 first2 vss sg13_lv_nmos w=0.7u l=0.13u
xp21 sample2 q2 vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xn23 evaluate2 q1 vss vss sg13_lv_nmos w=0.7u l=0.13u
xp22 evaluate2 sample2 second2 vdd sg13_lv_pmos w=1.8u l=0.13u
xp23 second2 q1 vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xn24 q2 evaluate2 vss vss sg13_lv_nmos w=0.7u l=0.13u
xp24 q2 q1 third2 vdd sg13_lv_pmos w=1.8u l=0.13u
xp25 third2 evaluate2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u

* stage 3, rising edge of q2, sized as stage 1
xp31 first3 q3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xp32 sample3 q2 first3 vdd sg13_lv_pmos w=1.0u l=0.13u
xn31 sample3 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp33 evaluate3 q2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xn32 evaluate3 sample3 second3 vss sg13_lv_nmos w=1.0u l=0.13u
xn33 second3 q2 vss vss sg13_lv_nmos w=1.0u l=0.13u
xp34 q3 evaluate3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn34 q3 q2 third3 vss sg13_lv_nmos w=1.0u l=0.13u
xn35 third3 evaluate3 vss vss sg13_lv_nmos w=1.0u l=0.13u

* stage 4, falling edge of q3, sized as stage 2
xn41 first4 q4 vss vss sg13_lv_nmos w=0.7u l=0.13u
xn42 sample4 q3 first4 vss sg13_lv_nmos w=0.7u l=0.13u
xp41 sample4 q4 vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xn43 evaluate4 q3 vss vss sg13_lv_nmos w=0.7u l=0.13u
xp42 evaluate4 sample4 second4 vdd sg13_lv_pmos w=1.8u l=0.13u
xp43 second4 q3 vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xn44 q4 evaluate4 vss vss sg13_lv_nmos w=0.7u l=0.13u
xp44 q4 q3 third4 vdd sg13_lv_pmos w=1.8u l=0.13u
xp45 third4 evaluate4 vdd vdd sg13_lv_pmos w=1.8u l=0.13u

* output buffer, fanout about 3 into the 41 fF of PFD, arbiter, counter and wire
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
