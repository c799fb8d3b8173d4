* mlc_pfd: tri-state phase-frequency detector, two dynamic flip-flops with a shared reset

.subckt mlc_pfd ref_buf fdiv en up dn vdd vss

* reference half
* ref_x precharges while ref_buf is low and holds through the high phase, so ref_s falls on
* the rising edge and stays low until the reset pulls ref_x down.
xr_p1 r_a ref_buf vdd vdd sg13_lv_pmos w=1u l=0.13u
xr_p2 r_x rst r_a vdd sg13_lv_pmos w=1u l=0.13u
xr_n1 r_x rst vss vss sg13_lv_nmos w=0.6u l=0.13u
xr_p3 r_s r_x vdd vdd sg13_lv_pmos w=1u l=0.13u
xr_n2 r_s ref_buf r_b vss sg13_lv_nmos w=1u l=0.13u
xr_n3 r_b r_x vss vss sg13_lv_nmos w=1u l=0.13u
xr_op up r_s vdd vdd sg13_lv_pmos w=2u l=0.13u
xr_on up r_s vss vss sg13_lv_nmos w=1u l=0.13u

* divider half, the same
xd_p1 d_a fdiv vdd vdd sg13_lv_pmos w=1u l=0.13u
xd_p2 d_x rst d_a vdd sg13_lv_pmos w=1u l=0.13u
xd_n1 d_x rst vss vss sg13_lv_nmos w=0.6u l=0.13u
xd_p3 d_s d_x vdd vdd sg13_lv_pmos w=1u l=0.13u
xd_n2 d_s fdiv d_b vss sg13_lv_nmos w=1u l=0.13u
xd_n3 d_b d_x vss vss sg13_lv_nmos w=1u l=0.13u
xd_op dn d_s vdd vdd sg13_lv_pmos w=2u l=0.13u
xd_on dn d_s vss vss sg13_lv_nmos w=1u l=0.13u

* reset when both are set, or while en is low
* The inputs of the first NAND are swapped between its two stacks, so neither output sees
* the faster pin alone.
xb_p1 both up vdd vdd sg13_lv_pmos w=1u l=0.13u
xb_p2 both dn vdd vdd sg13_lv_pmos w=1u l=0.13u
xb_n1 both up b_m vss sg13_lv_nmos w=1u l=0.13u
xb_n2 b_m dn vss vss sg13_lv_nmos w=1u l=0.13u
xb_n3 both dn b_k vss sg13_lv_nmos w=1u l=0.13u
xb_n4 b_k up vss vss sg13_lv_nmos w=1u l=0.13u

* reset delay, l=0.3u inverters for about 190 ps
* This stretches the shortest pulse to about 430 ps at typical, so that every switch gate in the pump
* completes its swing before the reset edge arrives.
xdl_p1 both_c both vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xdl_n1 both_c both vss vss sg13_lv_nmos w=0.3u l=0.3u
xdl_p2 both_d both_c vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xdl_n2 both_d both_c vss vss sg13_lv_nmos w=0.3u l=0.3u

* reset gate
xt_p1 rst both_d vdd vdd sg13_lv_pmos w=2u l=0.13u
xt_p2 rst en vdd vdd sg13_lv_pmos w=2u l=0.13u
xt_n1 rst both_d t_m vss sg13_lv_nmos w=2u l=0.13u
xt_n2 t_m en vss vss sg13_lv_nmos w=2u l=0.13u

* estimated wire loads
cw_ra r_a vss 0.5f
cw_rx r_x vss 1f
cw_rs r_s vss 1f
cw_rb r_b vss 0.5f
cw_da d_a vss 0.5f
cw_dx d_x vss 1f
cw_ds d_s vss 1f
cw_db d_b vss 0.5f
cw_both both vss 1f
cw_bothc both_c vss 0.5f
cw_bothd both_d vss 0.5f
cw_bm b_m vss 0.5f
cw_bk b_k vss 0.5f
cw_rst rst vss 2f
cw_tm t_m vss 0.5f

.ends mlc_pfd
