* mlc_bbpd: phase-sign arbiter, early = 1 when fdiv rises first

.subckt mlc_bbpd ref_buf fdiv early vdd vss

* arbiter, three sg13g2_nand2_2 a side
* Three gates in parallel average out the kit's per-device length and width errors, which a
* single wider gate does not (0.38 ps rms against 1.15 ps for one nand2_1 in the block bench).
* The inputs go on the B pins (NMOS at vss), the cross-coupling on the A pins next to the output.
* Each input carries about 25 fF. The gates trip near a third of the supply, so ref_buf and
* fdiv must have matched edges, or the offset moves by about 0.24 ps per ps of edge difference.
xarbdiv1 div_first_bar ref_first_bar fdiv vdd vss sg13g2_nand2_2
xarbdiv2 div_first_bar ref_first_bar fdiv vdd vss sg13g2_nand2_2
xarbdiv3 div_first_bar ref_first_bar fdiv vdd vss sg13g2_nand2_2
xarbref1 ref_first_bar div_first_bar ref_buf vdd vss sg13g2_nand2_2
xarbref2 ref_first_bar div_first_bar ref_buf vdd vss sg13g2_nand2_2
xarbref3 ref_first_bar div_first_bar ref_buf vdd vss sg13g2_nand2_2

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
* dummy, gives hold the same load as hold_bar
xholdload hold_copy hold vdd vss sg13g2_inv_1

* estimated wire loads, 1 fF along each row of three gates
cw1 div_first_bar vss 1f
cw2 ref_first_bar vss 1f
cw3 div_first vss 0.5f
cw4 ref_first vss 0.5f
cw5 hold vss 0.5f
cw6 hold_bar vss 0.5f

.ends mlc_bbpd
