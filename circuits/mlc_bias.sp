* mlc_bias: constant-gm bias for the oscillator core and a vdd/R reference for the other blocks

.subckt mlc_bias en ib_vco ib_inj ib_qdiv ib_cp ib_drv0 ib_drv1 ib_drv2 ib_drv3 vdd vss

* enable
xen_p en_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xen_n en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u

* beta multiplier, 10 uA a branch, K = 4
* mn1 at 5 uA/um and mn2 at 1.25 uA/um (nmos table, L 1u) leave about 0.1 V across rs
xmn1 ng ng vss vss sg13_lv_nmos w=2u l=1u
xmn2 pg ng src vss sg13_lv_nmos w=2u l=1u m=4
xrs src vss vss rppd w=1u l=38u
xmp1 ng pg vdd vdd sg13_lv_pmos w=2u l=1u m=2
xmp2 pg pg vdd vdd sg13_lv_pmos w=2u l=1u m=2
xcpg pg vdd cap_cmim w=18u l=18u

* start-up: pulls pg low until ng has risen, then leaves only the weak pull-up running
xst_pu st en_b vdd vdd sg13_lv_pmos w=0.15u l=20u
* The sense device is 0.5u long for its lower threshold, so st reaches ground at the running ng of 0.42 V.
xst_sense st ng vss vss sg13_lv_nmos w=2u l=0.5u
xst_kick pg st vss vss sg13_lv_nmos w=0.5u l=0.13u
xst_off st en_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* power-down
xoff_pg pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoff_ng ng en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff_pv pv en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* vdd/2 from eight equal rppd units, 5 uA, switched at the foot
xrd7 vdd div6 vss rppd w=1u l=115u
xrd6 div6 div5 vss rppd w=1u l=115u
xrd5 div5 div4 vss rppd w=1u l=115u
xrd4 div4 half vss rppd w=1u l=115u
xrd3 half div2 vss rppd w=1u l=115u
xrd2 div2 div1 vss rppd w=1u l=115u
xrd1 div1 div0 vss rppd w=1u l=115u
xrd0 div0 foot vss rppd w=1u l=115u
xfoot foot en vss vss sg13_lv_nmos w=2u l=0.13u

* V/R loop: the amplifier holds ref at vdd/2 across one 30 kOhm unit, 20 uA
xva_t va_t ng vss vss sg13_lv_nmos w=1u l=1u
xva_1 va_d ref va_t vss sg13_lv_nmos w=2u l=0.5u
xva_2 pv half va_t vss sg13_lv_nmos w=2u l=0.5u
xva_3 va_d va_d vdd vdd sg13_lv_pmos w=2u l=1u
xva_4 pv va_d vdd vdd sg13_lv_pmos w=2u l=1u
xvr_p ref pv vdd vdd sg13_lv_pmos w=2u l=1u m=4
xvr_r ref vss vss rppd w=1u l=115u
* pv carries the dominant pole, the cap also ties the mirror gates to vdd
xcpv pv vdd cap_cmim w=26u l=26u

* outputs, 20 uA each, w=2u l=1u m=4 at 2.5 uA/um (pmos table, gm/ID 8)
xo_vco ib_vco pg vdd vdd sg13_lv_pmos w=2u l=1u m=4
xo_inj ib_inj pv vdd vdd sg13_lv_pmos w=2u l=1u m=4
xo_qdiv ib_qdiv pv vdd vdd sg13_lv_pmos w=2u l=1u m=4
xo_cp ib_cp pv vdd vdd sg13_lv_pmos w=2u l=1u m=4
xo_drv0 ib_drv0 pv vdd vdd sg13_lv_pmos w=2u l=1u m=4
xo_drv1 ib_drv1 pv vdd vdd sg13_lv_pmos w=2u l=1u m=4
xo_drv2 ib_drv2 pv vdd vdd sg13_lv_pmos w=2u l=1u m=4
xo_drv3 ib_drv3 pv vdd vdd sg13_lv_pmos w=2u l=1u m=4

* estimated wire loads, outputs run to distant blocks
cw_vco ib_vco 0 20f
cw_inj ib_inj 0 20f
cw_qdiv ib_qdiv 0 20f
cw_cp ib_cp 0 20f
cw_drv0 ib_drv0 0 20f
cw_drv1 ib_drv1 0 20f
cw_drv2 ib_drv2 0 20f
cw_drv3 ib_drv3 0 20f
cw_pg pg 0 5f
cw_pv pv 0 5f
cw_ng ng 0 3f
cw_half half 0 3f
cw_ref ref 0 3f

.ends mlc_bias
