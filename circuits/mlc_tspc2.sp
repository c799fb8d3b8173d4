* mlc_tspc2: reference divide-by-2 for the logic clock

.subckt mlc_tspc2 ref_buf clk_logic vdd vss

* TSPC toggle stage, rising edge of ref_buf
* 0.6u is ample at 200 MHz and keeps ref_buf at 3.6 fF.
xp1 first toggle vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2 sample ref_buf first vdd sg13_lv_pmos w=0.6u l=0.13u
xn1 sample toggle vss vss sg13_lv_nmos w=0.3u l=0.13u
xp3 evaluate ref_buf vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2 evaluate sample second vss sg13_lv_nmos w=0.6u l=0.13u
xn3 second ref_buf vss vss sg13_lv_nmos w=0.6u l=0.13u
xp4 toggle evaluate vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xn4 toggle ref_buf third vss sg13_lv_nmos w=0.6u l=0.13u
xn5 third evaluate vss vss sg13_lv_nmos w=0.6u l=0.13u

* output buffer, fanout about 4 into the 20 fF of clock-tree root and wire
xp6 toggle_bar toggle vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xn6 toggle_bar toggle vss vss sg13_lv_nmos w=0.5u l=0.13u
xp7 clk_logic toggle_bar vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=2
xn7 clk_logic toggle_bar vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2

* estimated wire loads
cw1 toggle vss 1f
cw2 toggle_bar vss 1f

.ends mlc_tspc2
