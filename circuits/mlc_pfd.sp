* mlc_pfd: tri-state phase-frequency detector from kit flip-flops

.subckt mlc_pfd ref_buf fdiv up dn vdd vss

* flip-flops, D tied high
xup set_up set_up_bar ref_buf vdd reset_bar vdd vss sg13g2_dfrbp_1
xdn set_dn set_dn_bar fdiv vdd reset_bar vdd vss sg13g2_dfrbp_1

* reset when both are set
xboth both_bar set_up set_dn vdd vss sg13g2_nand2_1

* Four inverters hold the shortest pulse near 210 ps at typical. With two (150 ps) up and
* dn have not settled when they end, and the width difference grows 12 % faster than the
* phase error near zero.
xdelay1 delay1 both_bar vdd vss sg13g2_inv_1
xdelay2 delay2 delay1 vdd vss sg13g2_inv_1
xdelay3 delay3 delay2 vdd vss sg13g2_inv_1
xdelay4 reset_bar delay3 vdd vss sg13g2_inv_1

* The outputs start from Q_N through an inverter. Q then carries only the reset NAND,
* whose switching would otherwise delay the late output.
xupset up_set set_up_bar vdd vss sg13g2_inv_1
xdnset dn_set set_dn_bar vdd vss sg13g2_inv_1

* The kit flip-flop takes about 280 ps from RESET_B to Q, so the outputs are gated by
* reset_bar as well. The flip-flops still see a reset long enough to clear them.
* inv_2 gives 27 ps edges into the pump's 10 fF (inverter table).
xupgate up_bar up_set reset_bar vdd vss sg13g2_nand2_1
xupout up up_bar vdd vss sg13g2_inv_2
xdngate dn_bar dn_set reset_bar vdd vss sg13g2_nand2_1
xdnout dn dn_bar vdd vss sg13g2_inv_2

* estimated wire loads
cw1 both_bar vss 1f
cw2 reset_bar vss 3f

.ends mlc_pfd
