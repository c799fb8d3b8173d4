mlc_bias bench: start-up on a 1 us supply ramp, output currents, supply, enable, vdd dependence
* cells: mlc_bias

* Every output feeds a kit NMOS diode (w=2u l=0.5u), as at the receiving cells.
* Currents are averaged over a window because the trapezoidal method rings on these branch currents.
vramp vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd} 5u {vdd} 5.01u 0 7u 0 7.01u {vdd})
vsupply vdd_cell vdd 0
xdut en ib_vco ib_inj ib_qdiv ib_cp ib_drv0 ib_drv1 ib_drv2 ib_drv3 vdd_cell 0 mlc_bias
vm_vco ib_vco d_vco 0
vm_inj ib_inj d_inj 0
vm_qdiv ib_qdiv d_qdiv 0
vm_cp ib_cp d_cp 0
vm_drv0 ib_drv0 d_drv0 0
vm_drv1 ib_drv1 d_drv1 0
vm_drv2 ib_drv2 d_drv2 0
vm_drv3 ib_drv3 d_drv3 0
xl_vco d_vco d_vco 0 0 sg13_lv_nmos w=2u l=0.5u
xl_inj d_inj d_inj 0 0 sg13_lv_nmos w=2u l=0.5u
xl_qdiv d_qdiv d_qdiv 0 0 sg13_lv_nmos w=2u l=0.5u
xl_cp d_cp d_cp 0 0 sg13_lv_nmos w=2u l=0.5u
xl_drv0 d_drv0 d_drv0 0 0 sg13_lv_nmos w=2u l=0.5u
xl_drv1 d_drv1 d_drv1 0 0 sg13_lv_nmos w=2u l=0.5u
xl_drv2 d_drv2 d_drv2 0 0 sg13_lv_nmos w=2u l=0.5u
xl_drv3 d_drv3 d_drv3 0 0 sg13_lv_nmos w=2u l=0.5u

* a copy on a steady supply, stepped by 5 % either way for the vdd dependence
vsteady vdd_steady 0 {vdd}
xsteady vdd_steady so_vco s_inj s_qdiv so_cp s_drv0 s_drv1 s_drv2 s_drv3 vdd_steady 0 mlc_bias
xs_vco s_vco s_vco 0 0 sg13_lv_nmos w=2u l=0.5u
xs_inj s_inj s_inj 0 0 sg13_lv_nmos w=2u l=0.5u
xs_qdiv s_qdiv s_qdiv 0 0 sg13_lv_nmos w=2u l=0.5u
xs_cp s_cp s_cp 0 0 sg13_lv_nmos w=2u l=0.5u
xs_drv0 s_drv0 s_drv0 0 0 sg13_lv_nmos w=2u l=0.5u
xs_drv1 s_drv1 s_drv1 0 0 sg13_lv_nmos w=2u l=0.5u
xs_drv2 s_drv2 s_drv2 0 0 sg13_lv_nmos w=2u l=0.5u
xs_drv3 s_drv3 s_drv3 0 0 sg13_lv_nmos w=2u l=0.5u
vm_steady_vco so_vco s_vco 0
vm_steady_cp so_cp s_cp 0

.control
set noaskquit

* start-up, enable off at 5 us and on again at 7 us
tran 2n 10u 0 5n
meas tran vco_ua avg i(vm_vco) from=4u to=4.8u
meas tran inj_ua avg i(vm_inj) from=4u to=4.8u
meas tran qdiv_ua avg i(vm_qdiv) from=4u to=4.8u
meas tran cp_ua avg i(vm_cp) from=4u to=4.8u
meas tran drv0_ua avg i(vm_drv0) from=4u to=4.8u
meas tran drv1_ua avg i(vm_drv1) from=4u to=4.8u
meas tran drv2_ua avg i(vm_drv2) from=4u to=4.8u
meas tran drv3_ua avg i(vm_drv3) from=4u to=4.8u
meas tran supply_on avg i(vsupply) from=4u to=5u
meas tran supply_off avg i(vsupply) from=6u to=7u
meas tran vco_off avg i(vm_vco) from=6.5u to=6.9u
meas tran cp_off avg i(vm_cp) from=6.5u to=6.9u
let vco_level = 0.9*vco_ua
let cp_level = 0.9*cp_ua
meas tran t_vco when i(vm_vco)=$&vco_level cross=1
meas tran t_cp when i(vm_cp)=$&cp_level cross=1
meas tran t_vco_again when i(vm_vco)=$&vco_level cross=last
meas tran t_cp_again when i(vm_cp)=$&cp_level cross=last
meas tran vco_again avg i(vm_vco) from=9.5u to=9.9u
meas tran cp_again avg i(vm_cp) from=9.5u to=9.9u
let ib_vco_ua = vco_ua*1e6
let ib_inj_ua = inj_ua*1e6
let ib_qdiv_ua = qdiv_ua*1e6
let ib_cp_ua = cp_ua*1e6
let ib_drv0_ua = drv0_ua*1e6
let ib_drv1_ua = drv1_ua*1e6
let ib_drv2_ua = drv2_ua*1e6
let ib_drv3_ua = drv3_ua*1e6
let supply_ua = -supply_on*1e6
let supply_off_na = -supply_off*1e9
let off_vco_na = vco_off*1e9
let off_cp_na = cp_off*1e9
let startup_vco_us = t_vco*1e6
let startup_cp_us = t_cp*1e6
let restart_vco_us = (t_vco_again - 7u)*1e6
let restart_cp_us = (t_cp_again - 7u)*1e6
let again_vco_ua = vco_again*1e6
let again_cp_ua = cp_again*1e6
echo "ib_vco_ua = $&ib_vco_ua"
echo "ib_inj_ua = $&ib_inj_ua"
echo "ib_qdiv_ua = $&ib_qdiv_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_drv0_ua = $&ib_drv0_ua"
echo "ib_drv1_ua = $&ib_drv1_ua"
echo "ib_drv2_ua = $&ib_drv2_ua"
echo "ib_drv3_ua = $&ib_drv3_ua"
echo "supply_ua = $&supply_ua"
echo "supply_off_na = $&supply_off_na"
echo "off_vco_na = $&off_vco_na"
echo "off_cp_na = $&off_cp_na"
echo "startup_vco_us = $&startup_vco_us"
echo "startup_cp_us = $&startup_cp_us"
echo "restart_vco_us = $&restart_vco_us"
echo "restart_cp_us = $&restart_cp_us"
echo "again_vco_ua = $&again_vco_ua"
echo "again_cp_ua = $&again_cp_ua"

* vdd dependence as a power law, ideally 1 for the vdd/R outputs
let supply_low = 0.95*vdd_steady[0]
let supply_high = 1.05*vdd_steady[0]
set supply_low = $&supply_low
set supply_high = $&supply_high
alter vsteady dc = $supply_low
op
let cp_low = i(vm_steady_cp)
let vco_low = i(vm_steady_vco)
set cp_low = $&cp_low
set vco_low = $&vco_low
alter vsteady dc = $supply_high
op
let cp_vdd_exponent = ln(i(vm_steady_cp)/$cp_low)/ln(1.05/0.95)
let vco_vdd_exponent = ln(i(vm_steady_vco)/$vco_low)/ln(1.05/0.95)
echo "cp_vdd_exponent = $&cp_vdd_exponent"
echo "vco_vdd_exponent = $&vco_vdd_exponent"
.endc

.end
