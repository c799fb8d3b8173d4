* mlc_refbuf: Schmitt-input reference receiver

.subckt mlc_refbuf ref_in ref_buf vdd vss

* Schmitt input, thresholds 0.71 V and 0.48 V at typical
* stack at 4u and 8u, as narrower stacks took 64 ps of the delay
xp1 sp ref_in vdd vdd sg13_lv_pmos w=8u l=0.13u
xp2 sb ref_in sp vdd sg13_lv_pmos w=8u l=0.13u
xn2 sb ref_in sn vss sg13_lv_nmos w=4u l=0.13u
xn1 sn ref_in vss vss sg13_lv_nmos w=4u l=0.13u
* feedback, an eighth of the stack for about 230 mV of hysteresis
xp3 sp sb vss vdd sg13_lv_pmos w=1u l=0.13u
xn3 sn sb vdd vss sg13_lv_nmos w=0.5u l=0.13u

* output, 28 ps edges into 20 fF and the pulse generator's 4 um
xp4 ref_buf sb vdd vdd sg13_lv_pmos w=8u l=0.13u
xn4 ref_buf sb vss vss sg13_lv_nmos w=4u l=0.13u

* estimated wire loads
cw_sb sb vss 1f
cw_out ref_buf vss 2f

.ends mlc_refbuf
