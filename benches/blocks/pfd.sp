mlc_pfd bench: up and dn widths against phase error, minimum pulses, current
* cells: mlc_pfd

.param tref=5n
.param edge=40p

* supplies
vdut vdd_dut 0 {vdd}
vdrv vdd_drv 0 {vdd}

* inputs from 40 ps source edges through kit inverters, fdiv delayed by the phase error
vref ref_src 0 pulse({vdd} 0 0.3n {edge} {edge} {tref/2-edge} {tref})
vdiv div_src 0 pulse({vdd} 0 0.3n {edge} {edge} {tref/2-edge} {tref})
xdrvref ref_buf ref_src vdd_drv 0 sg13g2_inv_2
xdrvdiv fdiv div_src vdd_drv 0 sg13g2_inv_2
cwref ref_buf 0 5f
cwdiv fdiv 0 5f

* enabled throughout
ven en 0 {vdd}
xdut ref_buf fdiv en up dn vdd_dut 0 mlc_pfd

* load: pump switch gates and wire
cup up 0 10f
cdn dn 0 10f

* Steps of 2 ps stop with a time step too small at plus and minus 5 ps, where the two
* source breakpoints fall 5 ps apart, so the step is held to 1 ps.
.tran 1p 6.5n

.control
setplot const
let high_level = @vdut[dc]
let half = 0.5 * high_level
compose errors_ps values (-50) (-20) (-10) (-5) (-2) (-1) 0 1 2 5 10 20 50
let up_ps = errors_ps * 0
let dn_ps = errors_ps * 0
let up_area_ps = errors_ps * 0
let dn_area_ps = errors_ps * 0
let up_peak = errors_ps * 0
let dn_peak = errors_ps * 0
let supply_ua = 0
let index = 0
repeat 13
  let lag = 0.3n + 1e-12 * errors_ps[index]
  alter @vdiv[pulse] = [ $&high_level 0 $&lag 40p 40p 2.46n 5n ]
  run
  meas tran trise_up when v(up)=$&half rise=2
  meas tran tfall_up when v(up)=$&half fall=1 td=$&trise_up
  meas tran trise_dn when v(dn)=$&half rise=2
  meas tran tfall_dn when v(dn)=$&half fall=1 td=$&trise_dn
  meas tran area_up integ v(up) from=1.2n to=6.2n
  meas tran area_dn integ v(dn) from=1.2n to=6.2n
  meas tran peak_up max v(up) from=1.2n to=6.2n
  meas tran peak_dn max v(dn) from=1.2n to=6.2n
  meas tran idd avg i(vdut) from=1.2n to=6.2n
  let up_ps[index] = 1e12 * (tfall_up - trise_up)
  let dn_ps[index] = 1e12 * (tfall_dn - trise_dn)
  let up_area_ps[index] = 1e12 * area_up / high_level
  let dn_area_ps[index] = 1e12 * area_dn / high_level
  let up_peak[index] = peak_up / high_level
  let dn_peak[index] = peak_dn / high_level
  if errors_ps[index] = 0
    let supply_ua = -1e6 * idd
  end
  let index = index + 1
end

* figures
let net_ps = up_area_ps - dn_area_ps
let min_pulse_ps = min(up_ps[6], dn_ps[6])
let static_offset_ps = net_ps[6]
let gain_near_zero = (net_ps[7] - net_ps[5]) / 2
let gain_small = (net_ps[9] - net_ps[3]) / 10
let gain_large = (net_ps[12] - net_ps[0]) / 100
let peak_min = min(vecmin(up_peak), vecmin(dn_peak))
let power_uw = supply_ua * high_level
print errors_ps up_ps dn_ps up_area_ps dn_area_ps net_ps
echo "min_pulse_ps = $&min_pulse_ps"
echo "static_offset_ps = $&static_offset_ps"
echo "gain_near_zero = $&gain_near_zero"
echo "gain_small = $&gain_small"
echo "gain_large = $&gain_large"
echo "peak_min = $&peak_min"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"
.endc

.end
