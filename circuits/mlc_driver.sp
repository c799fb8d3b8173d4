* mlc_driver: CML clock driver into the lane clock spine
.subckt mlc_driver in_p in_n out_p out_n ibias vdd vss

* tail mirror
* Unit 4u/0.26u at 5 uA/um, gm/ID 15 and vdsat about 0.15 V (nmos table, Vds 0.3).
* The tails sit near 0.3 V against the diode's 0.4 V, so they read 7 to 10 % under ratio
* at typical and on ratio at fast_cold, where the ratios give 2.45 mA.
xmbias ibias ibias vss vss sg13_lv_nmos w=4u l=0.26u
xmtpre tail_pre ibias vss vss sg13_lv_nmos w=4u l=0.26u m=25
xmtout tail_out ibias vss vss sg13_lv_nmos w=4u l=0.26u m=95

* pre-driver, 0.45 mA into 760 ohm
* It keeps the output pair's Miller load (about 120 fF a side) off the divider
* and lifts the common mode to about vdd - 0.18 V, so the output pair can be narrow.
* 12u (gm/ID 10 at 20 uA/um, nmos table) leaves its tail 70 mV above vdsat at slow_hot
* with the input at vdd - 0.3 V.
xmprep mid_n in_p tail_pre vss sg13_lv_nmos w=12u l=0.13u ng=3
xmpren mid_p in_n tail_pre vss sg13_lv_nmos w=12u l=0.13u ng=3
xrprep vdd mid_p vss rppd w=2u l=5.7u
xrpren vdd mid_n vss rppd w=2u l=5.7u

* output pair, 1.8 mA into 200 ohm
* gm/ID 8 near 38 uA/um (nmos table), fully switched by the 0.34 V pre-driver swing.
* Loads 4u wide for about 0.23 mA/um on average.
xmoutp out_n mid_p tail_out vss sg13_lv_nmos w=24u l=0.13u ng=6
xmoutn out_p mid_n tail_out vss sg13_lv_nmos w=24u l=0.13u ng=6
xroutp vdd out_p vss rppd w=4u l=2.8u
xroutn vdd out_n vss rppd w=4u l=2.8u

* estimated wire loads
cwinp in_p vss 5f
cwinn in_n vss 5f
cwmidp mid_p vss 5f
cwmidn mid_n vss 5f
cwoutp out_p vss 10f
cwoutn out_n vss 10f
.ends mlc_driver
