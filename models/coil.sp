* mlc_coil: tapped differential coil, nested two-pi model
* after "Modeling and Synthesis of Wide-Band Switched-Resonators for VCOs" (Sadhu, Omole, Harjani), Section V.A
* Differential: 1.50 nH, Q 10.8 at 6.4 GHz with tap_p shorted to tap_n; 2.2 nH, Q 10.4 at 5.0 GHz with the taps open

.subckt mlc_coil tank_p tank_n tap_p tap_n ct sub

* outer turns, tank to tap, with skin-effect ladder
lo_p tank_p op1 0.51n
ro_p op1 op2 1.42
rx_p op2 tap_p 1.1
lx_p op2 tap_p 0.06n
lo_n on1 tank_n 0.51n
ro_n on1 on2 1.42
rx_n on2 tap_n 1.1
lx_n on2 tap_n 0.06n
ko lo_p lo_n 0.4

* inner turns, tap to centre tap (shorted by the tap switch)
li_p tap_p ip1 0.24n
ri_p ip1 ip2 0.33
ry_p ip2 ct 0.275
ly_p ip2 ct 0.03n
li_n in1 tap_n 0.24n
ri_n in1 in2 0.33
ry_n in2 ct 0.275
ly_n in2 ct 0.03n
ki li_p li_n 0.35

* oxide and substrate, outer pi
cox_tp tank_p st_p 22f
rsub_tp st_p sub 600
csub_tp st_p sub 8f
cox_tn tank_n st_n 22f
rsub_tn st_n sub 600
csub_tn st_n sub 8f

* oxide and substrate, inner pi
cox_ap tap_p sa_p 14f
rsub_ap sa_p sub 900
csub_ap sa_p sub 6f
cox_an tap_n sa_n 14f
rsub_an sa_n sub 900
csub_an sa_n sub 6f
cox_ct ct sc 14f
rsub_ct sc sub 900
csub_ct sc sub 6f

* winding to winding
cww tank_p tank_n 8f

.ends mlc_coil
