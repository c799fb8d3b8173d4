* mlc_cp: current-steering charge pump, 6-bit code, replica-matched up and down currents, force taps

.subckt mlc_cp up dn icp5 icp4 icp3 icp2 icp1 icp0 cp_en vforce1 vforce0 vctrl ibias vdd vss

* bias input, 20 uA into six units, cascoded so that the diode drain sits near the unit drains
xnb ib_x ibias vss vss sg13_lv_nmos w=4u l=2u m=6
xnbc ibias vcn ib_x vss sg13_lv_nmos w=3u l=0.5u m=2

* fixed PMOS bias for the amplifier tails, one unit
xnf pfix ibias vss vss sg13_lv_nmos w=4u l=2u
xpf pfix pfix vdd vdd sg13_lv_pmos w=4u l=0.5u

* cascode gate bias: one unit current through rppd (104 and 90 kOhm) above a unit diode
* This holds the sink drains near 0.18 V and the source drains near vdd - 0.2 V at typical. The short
* cascodes need about 0.15 V more gate drive on vcn than long ones, which the 200u resistor gives.
xcn_src vcn pfix vdd vdd sg13_lv_pmos w=4u l=0.5u
xcn_r vcn vcn_d vss rppd w=0.5u l=200u
xcn_d vcn_d vcn_d vss vss sg13_lv_nmos w=4u l=2u
xcp_src vcp ibias vss vss sg13_lv_nmos w=4u l=2u
xcp_r vcp_d vcp vss rppd w=0.5u l=172u
xcp_d vcp_d vcp_d vdd vdd sg13_lv_pmos w=4u l=0.5u
* about 1 pF each
* The cascode sources swing by 0.2 to 0.4 V at every switch change and kick the gates through
* their gate capacitance. Without these the kicks moved vcn by 50 mV during each pulse.
xcvn vcn vss cap_cmim w=26u l=26u
xcvp vcp vdd cap_cmim w=26u l=26u

* replica, four units, one of the eight steering switch fingers and one cascode finger, in the
* order of the output branch
xnr_src rep_nx ibias vss vss sg13_lv_nmos w=4u l=2u m=4
xnr_sw rep_n vdd rep_nx vss sg13_lv_nmos w=1u l=0.13u
xnr_cas rep vcn rep_n vss sg13_lv_nmos w=2u l=0.13u
xpr_cas rep vcp rep_p vdd sg13_lv_pmos w=4u l=0.13u
xpr_sw rep_p vss rep_px vdd sg13_lv_pmos w=0.5u l=0.13u
xpr_src rep_px pbias vdd vdd sg13_lv_pmos w=4u l=0.5u m=4

* matching amplifier: drives pbias until the replica node sits at vctrl
* Both input pairs feed one PMOS mirror, so the output swings nearly rail to rail
* while either pair alone covers the input range from 0.2 to 1.0 V.
xa1_nt a1_tn ibias vss vss sg13_lv_nmos w=4u l=2u
xa1_n1 a1_a rep a1_tn vss sg13_lv_nmos w=2u l=0.5u
xa1_n2 pbias vctrl a1_tn vss sg13_lv_nmos w=2u l=0.5u
xa1_pt a1_tp pfix vdd vdd sg13_lv_pmos w=4u l=0.5u
xa1_p1 a1_c rep a1_tp vdd sg13_lv_pmos w=4u l=0.5u
xa1_p2 a1_d vctrl a1_tp vdd sg13_lv_pmos w=4u l=0.5u
xa1_c1 a1_c a1_c vss vss sg13_lv_nmos w=1u l=1u
xa1_c2 pbias a1_c vss vss sg13_lv_nmos w=1u l=1u
xa1_d1 a1_d a1_d vss vss sg13_lv_nmos w=1u l=1u
xa1_d2 a1_a a1_d vss vss sg13_lv_nmos w=1u l=1u
xa1_m1 a1_a a1_a vdd vdd sg13_lv_pmos w=4u l=1u
xa1_m2 pbias a1_a vdd vdd sg13_lv_pmos w=4u l=1u
* Miller capacitor across the replica PMOS, which splits the pbias and replica poles
xcc pbias rep cap_cmim w=36.5u l=36.5u

* dummy buffer: holds the parking node at vctrl, same amplifier as a follower
* Sixteen units a device and a small load put its time constant near 1 ns. A node that lags by tens
* of ns feeds charge back into the loop and makes it ring about lock.
xa2_nt a2_tn ibias vss vss sg13_lv_nmos w=4u l=2u m=16
xa2_n1 a2_a vctrl a2_tn vss sg13_lv_nmos w=2u l=0.5u m=16
xa2_n2 dummy dummy a2_tn vss sg13_lv_nmos w=2u l=0.5u m=16
xa2_pt a2_tp pfix vdd vdd sg13_lv_pmos w=4u l=0.5u m=16
xa2_p1 a2_c vctrl a2_tp vdd sg13_lv_pmos w=4u l=0.5u m=16
xa2_p2 a2_d dummy a2_tp vdd sg13_lv_pmos w=4u l=0.5u m=16
* plain mirrors, because cascodes on vcn and vcp here gave the same offset once those nodes were decoupled
xa2_c1 a2_c a2_c vss vss sg13_lv_nmos w=1u l=1u m=16
xa2_c2 dummy a2_c vss vss sg13_lv_nmos w=1u l=1u m=16
xa2_d1 a2_d a2_d vss vss sg13_lv_nmos w=1u l=1u m=16
xa2_d2 a2_a a2_d vss vss sg13_lv_nmos w=1u l=1u m=16
xa2_m1 a2_a a2_a vdd vdd sg13_lv_pmos w=4u l=1u m=16
xa2_m2 dummy a2_a vdd vdd sg13_lv_pmos w=4u l=1u m=16
* about 0.2 pF, enough to soak up the switch edges
xcd dummy vss cap_cmim w=12u l=12u

* current units
* PMOS w=4u l=0.5u at 0.83 uA/um (pmos table, gm/ID 15)
* NMOS w=4u l=2u at 0.83 uA/um, low saturation voltage (own sweep, L 1u to 4u)
xp5 px pg5 vdd vdd sg13_lv_pmos w=4u l=0.5u m=32
xp4 px pg4 vdd vdd sg13_lv_pmos w=4u l=0.5u m=16
xp3 px pg3 vdd vdd sg13_lv_pmos w=4u l=0.5u m=8
xp2 px pg2 vdd vdd sg13_lv_pmos w=4u l=0.5u m=4
xp1 px pg1 vdd vdd sg13_lv_pmos w=4u l=0.5u m=2
xp0 px pg0 vdd vdd sg13_lv_pmos w=4u l=0.5u m=1
xn5 nx ng5 vss vss sg13_lv_nmos w=4u l=2u m=32
xn4 nx ng4 vss vss sg13_lv_nmos w=4u l=2u m=16
xn3 nx ng3 vss vss sg13_lv_nmos w=4u l=2u m=8
xn2 nx ng2 vss vss sg13_lv_nmos w=4u l=2u m=4
xn1 nx ng1 vss vss sg13_lv_nmos w=4u l=2u m=2
xn0 nx ng0 vss vss sg13_lv_nmos w=4u l=2u m=1


* code bits: a set bit passes the bias lines, a clear bit ties the unit gates to the rails
xi5p icpb5 icp5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi5n icpb5 icp5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg5p pg5 icpb5 pbias vdd sg13_lv_pmos w=0.6u l=0.13u
xo5p pg5 icp5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg5n ng5 icp5 ibias vss sg13_lv_nmos w=0.6u l=0.13u
xo5n ng5 icpb5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi4p icpb4 icp4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi4n icpb4 icp4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg4p pg4 icpb4 pbias vdd sg13_lv_pmos w=0.6u l=0.13u
xo4p pg4 icp4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg4n ng4 icp4 ibias vss sg13_lv_nmos w=0.6u l=0.13u
xo4n ng4 icpb4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi3p icpb3 icp3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi3n icpb3 icp3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg3p pg3 icpb3 pbias vdd sg13_lv_pmos w=0.6u l=0.13u
xo3p pg3 icp3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg3n ng3 icp3 ibias vss sg13_lv_nmos w=0.6u l=0.13u
xo3n ng3 icpb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi2p icpb2 icp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi2n icpb2 icp2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg2p pg2 icpb2 pbias vdd sg13_lv_pmos w=0.6u l=0.13u
xo2p pg2 icp2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg2n ng2 icp2 ibias vss sg13_lv_nmos w=0.6u l=0.13u
xo2n ng2 icpb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi1p icpb1 icp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi1n icpb1 icp1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg1p pg1 icpb1 pbias vdd sg13_lv_pmos w=0.6u l=0.13u
xo1p pg1 icp1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg1n ng1 icp1 ibias vss sg13_lv_nmos w=0.6u l=0.13u
xo1n ng1 icpb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi0p icpb0 icp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi0n icpb0 icp0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg0p pg0 icpb0 pbias vdd sg13_lv_pmos w=0.6u l=0.13u
xo0p pg0 icp0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg0n ng0 icp0 ibias vss sg13_lv_nmos w=0.6u l=0.13u
xo0n ng0 icpb0 vss vss sg13_lv_nmos w=0.3u l=0.13u

* steering switches on the unit drains, eight replica fingers each
* Their sources sit near a rail, so the overdrive no longer depends on vctrl.
* Each pair is driven by its own copy of one complementary signal pair, so the out and park
* gates of both sides move at the same times.
xsu_out pxo pu_out px vdd sg13_lv_pmos w=0.5u l=0.13u m=8
xsu_park pxp pu_park px vdd sg13_lv_pmos w=0.5u l=0.13u m=8
xsd_out nxo nd_out nx vss sg13_lv_nmos w=1u l=0.13u m=8
xsd_park nxp nd_park nx vss sg13_lv_nmos w=1u l=0.13u m=8

* cascodes, one per switch, eight replica cascodes each
* A cascode whose switch is off keeps conducting until its source has fallen (or risen) by 0.2 to 0.3 V,
* and the unit drains refill that node at the next change, more slowly than the shortest pulse. Short,
* narrow devices keep that charge small. The droop stops at vctrl or at dummy, which leaves an offset
* that still moves with vctrl (pump-offset.md, attempt 4).
xpc_out vctrl vcp pxo vdd sg13_lv_pmos w=4u l=0.13u m=8
xpc_park dummy vcp pxp vdd sg13_lv_pmos w=4u l=0.13u m=8
xnc_out vctrl vcn nxo vss sg13_lv_nmos w=2u l=0.13u m=8
xnc_park dummy vcn nxp vss sg13_lv_nmos w=2u l=0.13u m=8

* up complements: u_on follows up, u_off is its complement
* Cross-coupled NANDs make both high for one gate delay at each edge, so each pair turns its
* new switch on before the old one off. Every gate threshold then enters the start and the end
* of a pulse alike, and the pulse width at each pair is half the sum of the u_on and u_off
* widths, the same on both sides. cp_en = 0 holds u_on low and u_off high (parked).
xun_p1 u_inb up vdd vdd sg13_lv_pmos w=1u l=0.13u
xun_p2 u_inb cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xun_n1 u_inb up u_m1 vss sg13_lv_nmos w=1u l=0.13u
xun_n2 u_m1 cp_en vss vss sg13_lv_nmos w=1u l=0.13u
xuf_p1 u_off up vdd vdd sg13_lv_pmos w=1u l=0.13u
xuf_p2 u_off u_on vdd vdd sg13_lv_pmos w=1u l=0.13u
xuf_p3 u_off cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xuf_n1 u_off up u_m2 vss sg13_lv_nmos w=1.5u l=0.13u
xuf_n2 u_m2 u_on u_m3 vss sg13_lv_nmos w=1.5u l=0.13u
xuf_n3 u_m3 cp_en vss vss sg13_lv_nmos w=1.5u l=0.13u
xuo_p1 u_on u_inb vdd vdd sg13_lv_pmos w=1u l=0.13u
xuo_p2 u_on u_off vdd vdd sg13_lv_pmos w=1u l=0.13u
xuo_n1 u_on u_inb u_m4 vss sg13_lv_nmos w=1u l=0.13u
xuo_n2 u_m4 u_off vss vss sg13_lv_nmos w=1u l=0.13u

* up drivers, one inverter per PMOS gate
xuq_p1 pu_out u_on vdd vdd sg13_lv_pmos w=2u l=0.13u
xuq_n1 pu_out u_on vss vss sg13_lv_nmos w=1u l=0.13u
xuq_p2 pu_park u_off vdd vdd sg13_lv_pmos w=2u l=0.13u
xuq_n2 pu_park u_off vss vss sg13_lv_nmos w=1u l=0.13u

* down complements, the same as up
xdn_p1 d_inb dn vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn_p2 d_inb cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xdn_n1 d_inb dn d_m1 vss sg13_lv_nmos w=1u l=0.13u
xdn_n2 d_m1 cp_en vss vss sg13_lv_nmos w=1u l=0.13u
xdf_p1 d_off dn vdd vdd sg13_lv_pmos w=1u l=0.13u
xdf_p2 d_off d_on vdd vdd sg13_lv_pmos w=1u l=0.13u
xdf_p3 d_off cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xdf_n1 d_off dn d_m2 vss sg13_lv_nmos w=1.5u l=0.13u
xdf_n2 d_m2 d_on d_m3 vss sg13_lv_nmos w=1.5u l=0.13u
xdf_n3 d_m3 cp_en vss vss sg13_lv_nmos w=1.5u l=0.13u
xdo_p1 d_on d_inb vdd vdd sg13_lv_pmos w=1u l=0.13u
xdo_p2 d_on d_off vdd vdd sg13_lv_pmos w=1u l=0.13u
xdo_n1 d_on d_inb d_m4 vss sg13_lv_nmos w=1u l=0.13u
xdo_n2 d_m4 d_off vss vss sg13_lv_nmos w=1u l=0.13u

* down drivers, two inverters per NMOS gate, the first as on the up side so both sides load
* their complements alike
xdq_p1 d_onb d_on vdd vdd sg13_lv_pmos w=2u l=0.13u
xdq_n1 d_onb d_on vss vss sg13_lv_nmos w=1u l=0.13u
xdq_p2 d_offb d_off vdd vdd sg13_lv_pmos w=2u l=0.13u
xdq_n2 d_offb d_off vss vss sg13_lv_nmos w=1u l=0.13u
* nd_out falls through a 1.4u pull-down, which holds the down pulse about 3 ps longer and centres the
* static phase offset between codes 20 and 48 at typical.
xdr_p1 nd_out d_onb vdd vdd sg13_lv_pmos w=4u l=0.13u
xdr_n1 nd_out d_onb vss vss sg13_lv_nmos w=1.4u l=0.13u
xdr_p2 nd_park d_offb vdd vdd sg13_lv_pmos w=4u l=0.13u
xdr_n2 nd_park d_offb vss vss sg13_lv_nmos w=2u l=0.13u

* force decode
xv1_p vforce1_b vforce1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xv1_n vforce1_b vforce1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xv0_p vforce0_b vforce0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xv0_n vforce0_b vforce0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xfo_p1 fo_m vforce1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xfo_p2 force_b vforce0 fo_m vdd sg13_lv_pmos w=1.2u l=0.13u
xfo_n1 force_b vforce1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xfo_n2 force_b vforce0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xfi_p force force_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xfi_n force force_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xs1_p1 s1_m vforce1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xs1_p2 sel1 vforce0_b s1_m vdd sg13_lv_pmos w=1.2u l=0.13u
xs1_n1 sel1 vforce1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs1_n2 sel1 vforce0_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xs1_ip sel1_b sel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs1_in sel1_b sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs2_p1 s2_m vforce1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xs2_p2 sel2 vforce0 s2_m vdd sg13_lv_pmos w=1.2u l=0.13u
xs2_n1 sel2 vforce1_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xs2_n2 sel2 vforce0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs2_ip sel2_b sel2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs2_in sel2_b sel2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs3_p1 s3_m vforce1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xs3_p2 sel3 vforce0_b s3_m vdd sg13_lv_pmos w=1.2u l=0.13u
xs3_n1 sel3 vforce1_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xs3_n2 sel3 vforce0_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xs3_ip sel3_b sel3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs3_in sel3_b sel3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* force ladder, 4 x 10 kOhm, switched at both ends so that it draws only while forcing
* The end switches are sized to about 80 Ohm each, which moves the taps by under 0.1 %.
xlad_p lad3 force_b vdd vdd sg13_lv_pmos w=4u l=0.13u m=4
xr3 lad3 tap3 vss rppd w=2u l=77u
xr2 tap3 tap2 vss rppd w=2u l=77u
xr1 tap2 tap1 vss rppd w=2u l=77u
xr0 tap1 lad0 vss rppd w=2u l=77u
xlad_n lad0 force vss vss sg13_lv_nmos w=2u l=0.13u m=3

* tap gates
xt1_n vctrl sel1 tap1 vss sg13_lv_nmos w=1u l=0.13u
xt1_p vctrl sel1_b tap1 vdd sg13_lv_pmos w=2u l=0.13u
xt2_n vctrl sel2 tap2 vss sg13_lv_nmos w=1u l=0.13u
xt2_p vctrl sel2_b tap2 vdd sg13_lv_pmos w=2u l=0.13u
xt3_n vctrl sel3 tap3 vss sg13_lv_nmos w=1u l=0.13u
xt3_p vctrl sel3_b tap3 vdd sg13_lv_pmos w=2u l=0.13u

* estimated wire loads
cw_vctrl vctrl 0 10f
cw_pxo pxo 0 2f
cw_pxp pxp 0 2f
cw_px px 0 4f
cw_nx nx 0 4f
cw_vcn vcn 0 2f
cw_vcp vcp 0 2f
cw_nxo nxo 0 2f
cw_nxp nxp 0 2f
cw_dummy dummy 0 5f
cw_pbias pbias 0 10f
cw_ibias ibias 0 5f
cw_ibx ib_x 0 2f
cw_rep rep 0 3f
cw_uinb u_inb 0 1f
cw_uon u_on 0 1f
cw_uoff u_off 0 1f
cw_um1 u_m1 0 0.5f
cw_um2 u_m2 0 0.5f
cw_um3 u_m3 0 0.5f
cw_um4 u_m4 0 0.5f
cw_puout pu_out 0 2f
cw_pupark pu_park 0 2f
cw_dinb d_inb 0 1f
cw_don d_on 0 1f
cw_doff d_off 0 1f
cw_dm1 d_m1 0 0.5f
cw_dm2 d_m2 0 0.5f
cw_dm3 d_m3 0 0.5f
cw_dm4 d_m4 0 0.5f
cw_donb d_onb 0 1f
cw_doffb d_offb 0 1f
cw_ndout nd_out 0 2f
cw_ndpark nd_park 0 2f
cw_tap3 tap3 0 3f
cw_tap2 tap2 0 3f
cw_tap1 tap1 0 3f

.ends mlc_cp
