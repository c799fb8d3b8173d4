* mlc_lockdet: phase window, in_window = 1 when fdiv rises within about 40 ps of ref_buf

.subckt mlc_lockdet ref_buf fdiv en in_window vdd vss

* delayed copies, one inverter pair each
* The pair sets the window. Its input is sized so the window stays inside half a 6.4 GHz period
* (78 ps) at slow_hot, and no larger, because ref_buf has little drive to spare.
xrd_p ref_a ref_buf vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xrd_n ref_a ref_buf vss vss sg13_lv_nmos w=0.8u l=0.13u
xrd_o ref_late ref_a vdd vss sg13g2_inv_1
xdd_p div_a fdiv vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xdd_n div_a fdiv vss vss sg13_lv_nmos w=0.8u l=0.13u
xdd_o div_late div_a vdd vss sg13g2_inv_1

* fdiv against the late reference: late_bar low when fdiv is earlier than ref_buf plus the window
xlate_div late_bar fdiv late_ref_bar vdd vss sg13g2_nand2_1
xlate_ref late_ref_bar ref_late late_bar vdd vss sg13g2_nand2_1

* late fdiv against the reference: early_ok_bar low when ref_buf is earlier than fdiv plus the window
xearly_ref early_ok_bar ref_buf early_div_bar vdd vss sg13g2_nand2_1
xearly_div early_div_bar div_late early_ok_bar vdd vss sg13g2_nand2_1

* both in window
xboth inside late_bar early_ok_bar vdd vss sg13g2_nor2_1

* capture delay
* The flip-flop needs inside about 70 ps before its clock, and the late latch resolves slowly
* when fdiv sits on a window edge, so the capture comes about 450 ps after ref_buf. A kit delay
* gate is used, because an rppd and cmim delay here left the whole loop without an operating
* point at slow_cold.
xcd cap_late ref_late vdd vss sg13g2_dlygate4sd3_1

* capture, held for the cycle
xcap1 capture_bar cap_late vdd vss sg13g2_inv_1
xcap2 capture capture_bar vdd vss sg13g2_inv_1
ccap capture_bar vss 4f
xhold in_window capture inside en vdd vss sg13g2_dfrbpq_1

* estimated wire loads
cw1 late_bar vss 0.5f
cw2 early_ok_bar vss 0.5f
cw3 inside vss 0.5f

.ends mlc_lockdet
