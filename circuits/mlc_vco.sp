* mlc_vco: NMOS cross-coupled LC core with tap switch, 5-bit MIM bank and MOS varactor slices

.subckt mlc_vco tank_p tank_n tap_p tap_n vctrl band4 band3 band2 band1 band0 tap_on ibias vdd vss

* tail mirror, 20 uA in
* The m50 tank has the higher Rp, so one leg is switched off with the tap switch to hold both
* swings near +-0.55 V a side. The legs are set 10 % under their ratio because the tail node sits
* 0.1 V above the diode, which gives 3.6 mA of tail in m64 and 2.4 mA in m50.
xmb ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u             $ gm/ID 10 at L 0.5u, 10 uA/um (nmos table)
* The 20 uA input is lifted to 100 uA before it drives the tail gates, whose 1.6 pF would
* otherwise settle over 10 ns and pull the frequency by 0.2 % after every start.
xmb5 lift ibias vss vss sg13_lv_nmos w=2u l=0.5u m=5        $ 100 uA
xpb lift lift vdd vdd sg13_lv_pmos w=6u l=0.5u m=9           $ gm/ID 12 at L 0.5u, 1.85 uA/um (pmos table)
xpb2 gate lift vdd vdd sg13_lv_pmos w=6u l=0.5u m=9
xmg gate gate vss vss sg13_lv_nmos w=2u l=0.5u m=5           $ 100 uA, 0.5 kOhm on the tail gates
xmt tail gate vss vss sg13_lv_nmos w=2u l=0.5u m=104         $ 2.4 mA
xmx tail tail_gate vss vss sg13_lv_nmos w=2u l=0.5u m=52     $ 1.2 mA, m64 only
xmx_on gate tap_on tail_gate vss sg13_lv_nmos w=1u l=0.13u
xmx_off tail_gate tap_off vss vss sg13_lv_nmos w=1u l=0.13u

* cross-coupled pair
xm1 tank_p tank_n tail vss sg13_lv_nmos w=40u l=0.13u ng=8   $ gm/ID 7.5 at L 0.13u, 45 uA/um (nmos table)
xm2 tank_n tank_p tail vss sg13_lv_nmos w=40u l=0.13u ng=8

* tap switch between series coupling caps
* The coil holds the taps at vdd, so the switch is AC-coupled and its source and drain are
* pulled to vss (on) or vdd (off) through rppd while its gate stays at vdd.
xcc_p tap_p sw_p cap_cmim w=115u l=115u                     $ 20 pF, 2.5 ohm for the pair at 6.4 GHz against 27 ohm of inner turns
xcc_n tap_n sw_n cap_cmim w=115u l=115u
xsw sw_p vdd sw_n vss sg13_lv_nmos w=600u l=0.13u ng=60      $ Ron 1.0 ohm, width from sizing/resonator.py
xrs_p sw_p tap_off vss rppd w=0.5u l=38u                     $ 20 kOhm
xrs_n sw_n tap_off vss rppd w=0.5u l=38u
xit_p tap_off tap_on vdd vdd sg13_lv_pmos w=2u l=0.13u
xit_n tap_off tap_on vss vss sg13_lv_nmos w=1u l=0.13u

* 5-bit binary bank, unit 15 fF a side, switch 6.4 um a unit (Ron 97 ohm, Q near 40 at 6.4 GHz)
* Switch nodes go to vss (on) or vdd (off) through rppd from the inverted bit. The three low bits
* share one 20 kOhm length, and their caps are drawn above binary to make up for node parasitics.
xcb4_p tank_p b4_p cap_cmim w=11.91u l=11.91u
xcb4_n tank_n b4_n cap_cmim w=11.91u l=11.91u
xsb4 b4_p band4 b4_n vss sg13_lv_nmos w=102.4u l=0.13u ng=16
xrb4_p b4_p band4_off vss rppd w=0.5u l=10u
xrb4_n b4_n band4_off vss rppd w=0.5u l=10u
xib4_p band4_off band4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xib4_n band4_off band4 vss vss sg13_lv_nmos w=0.5u l=0.13u

xcb3_p tank_p b3_p cap_cmim w=5.95u l=11.91u
xcb3_n tank_n b3_n cap_cmim w=5.95u l=11.91u
xsb3 b3_p band3 b3_n vss sg13_lv_nmos w=51.2u l=0.13u ng=8
xrb3_p b3_p band3_off vss rppd w=0.5u l=19u
xrb3_n b3_n band3_off vss rppd w=0.5u l=19u
xib3_p band3_off band3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xib3_n band3_off band3 vss vss sg13_lv_nmos w=0.5u l=0.13u

xcb2_p tank_p b2_p cap_cmim w=5.95u l=6.13u
xcb2_n tank_n b2_n cap_cmim w=5.95u l=6.13u
xsb2 b2_p band2 b2_n vss sg13_lv_nmos w=25.6u l=0.13u ng=4
xrb2_p b2_p band2_off vss rppd w=0.5u l=38u
xrb2_n b2_n band2_off vss rppd w=0.5u l=38u
xib2_p band2_off band2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xib2_n band2_off band2 vss vss sg13_lv_nmos w=0.5u l=0.13u

xcb1_p tank_p b1_p cap_cmim w=2.98u l=6.39u
xcb1_n tank_n b1_n cap_cmim w=2.98u l=6.39u
xsb1 b1_p band1 b1_n vss sg13_lv_nmos w=12.8u l=0.13u ng=2
xrb1_p b1_p band1_off vss rppd w=0.5u l=38u
xrb1_n b1_n band1_off vss rppd w=0.5u l=38u
xib1_p band1_off band1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xib1_n band1_off band1 vss vss sg13_lv_nmos w=0.5u l=0.13u

xcb0_p tank_p b0_p cap_cmim w=3.17u l=3.17u
xcb0_n tank_n b0_n cap_cmim w=3.17u l=3.17u
xsb0 b0_p band0 b0_n vss sg13_lv_nmos w=6.4u l=0.13u
xrb0_p b0_p band0_off vss rppd w=0.5u l=38u
xrb0_n b0_n band0_off vss rppd w=0.5u l=38u
xib0_p band0_off band0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xib0_n band0_off band0 vss vss sg13_lv_nmos w=0.5u l=0.13u

* varactor slices, source and drain on vctrl, each gate AC-coupled and biased at vdd, 2/3 or 1/3 vdd
* The bias moves each slice's C-V step down in vctrl by 0.4 V a tap. Widths (4.77 : 2.1 : 3.21 um) come
* from a fit of the large-signal Kvco of one slice, so that the sum is flat from 0.3 V to 0.9 V. Every
* slice keeps 21 fF of coupling per um of width, the ratio the fit was made with.
xcva_p tank_p ga_p cap_cmim w=8.17u l=8.17u
xcva_n tank_n ga_n cap_cmim w=8.17u l=8.17u
xva_p vctrl ga_p vctrl vss sg13_lv_nmos w=4.77u l=0.5u ng=2 rfmode=1
xva_n vctrl ga_n vctrl vss sg13_lv_nmos w=4.77u l=0.5u ng=2 rfmode=1
xrva_p ga_p vdd vss rppd w=0.5u l=19u
xrva_n ga_n vdd vss rppd w=0.5u l=19u
xcvb_p tank_p gb_p cap_cmim w=5.43u l=5.43u
xcvb_n tank_n gb_n cap_cmim w=5.43u l=5.43u
xvb_p vctrl gb_p vctrl vss sg13_lv_nmos w=2.1u l=0.5u rfmode=1
xvb_n vctrl gb_n vctrl vss sg13_lv_nmos w=2.1u l=0.5u rfmode=1
xrvb_p gb_p vb_hi vss rppd w=0.5u l=19u
xrvb_n gb_n vb_hi vss rppd w=0.5u l=19u
xcvc_p tank_p gc_p cap_cmim w=6.7u l=6.7u
xcvc_n tank_n gc_n cap_cmim w=6.7u l=6.7u
xvc_p vctrl gc_p vctrl vss sg13_lv_nmos w=3.21u l=0.5u ng=2 rfmode=1
xvc_n vctrl gc_n vctrl vss sg13_lv_nmos w=3.21u l=0.5u ng=2 rfmode=1
xrvc_p gc_p vb_lo vss rppd w=0.5u l=19u
xrvc_n gc_n vb_lo vss rppd w=0.5u l=19u

* slice bias ladder, 20 uA
xrl0 vdd vb_hi vss rppd w=0.5u l=38u
xrl1 vb_hi vb_lo vss rppd w=0.5u l=38u
xrl2 vb_lo vss vss rppd w=0.5u l=38u

* fixed tank cap
* Set so that code 15 runs just under 6.4 GHz at vctrl 0.6 V: the band then keeps +-5 % at both
* corners, whose centres move -2.9 % (slow_hot) and +3.6 % (fast_cold).
xcf tank_p tank_n cap_cmim w=11.8u l=11.8u

* estimated wire loads
cw_tp tank_p vss 15f
cw_tn tank_n vss 15f
cw_ap tap_p vss 10f
cw_an tap_n vss 10f
cw_tail tail vss 10f
* estimated bottom plates of the coupling caps, 1 % of 20 pF
cbp_p sw_p vss 200f
cbp_n sw_n vss 200f

.ends mlc_vco
