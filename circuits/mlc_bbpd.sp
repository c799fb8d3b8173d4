* mlc_bbpd: phase-sign arbiter, early = 1 when fdiv rises first

.subckt mlc_bbpd ref_buf fdiv early vdd vss

* arbiter, inputs on the pins next to the outputs
xarbdiv div_first_bar fdiv ref_first_bar vdd vss sg13g2_nand2_1
xarbref ref_first_bar ref_buf div_first_bar vdd vss sg13g2_nand2_1

* matched output stage
xoutdiv div_first div_first_bar vdd vss sg13g2_inv_1
xoutref ref_first ref_first_bar vdd vss sg13g2_inv_1

* The latch above flips when the first input falls while the other is still high, so the
* hold latch takes the decision only while both inputs are high. Each input drives one
* B and one C pin of the two gates.
xsetgate set_bar div_first fdiv ref_buf vdd vss sg13g2_nand3_1
xclrgate clear_bar ref_first ref_buf fdiv vdd vss sg13g2_nand3_1

* hold latch, rewritten every reference cycle
xholdset hold set_bar hold_bar vdd vss sg13g2_nand2_1
xholdclr hold_bar clear_bar hold vdd vss sg13g2_nand2_1
xearly early hold_bar vdd vss sg13g2_inv_1

* estimated wire loads
cw1 div_first_bar vss 0.5f
cw2 ref_first_bar vss 0.5f
cw3 div_first vss 0.5f
cw4 ref_first vss 0.5f
cw5 hold vss 0.5f
cw6 hold_bar vss 0.5f

.ends mlc_bbpd
