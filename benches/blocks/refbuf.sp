refbuf: delay, edges, thresholds and supply current of the reference receiver
* cells: mlc_refbuf mlc_pulsegen
* ref_buf drives a real mlc_pulsegen (code 0, injection on) and 20 fF for the PFD, bbpd, TSPC and wire.
* A second receiver on a slow triangle gives the two thresholds.

vdd vdd 0 {vdd}
vdd_rb vdd_rb 0 {vdd}
vref src 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rsrc src ref_in 50
xrb ref_in ref_buf vdd_rb 0 mlc_refbuf
cload ref_buf 0 20f
vlo lo 0 0
vhi hi 0 {vdd}
xpg ref_buf lo lo lo lo lo lo lo hi hi pulse_p pulse_n vdd 0 mlc_pulsegen
cpp pulse_p 0 100f
cpn pulse_n 0 50f

* thresholds
vramp ramp 0 pwl(0 0 1n 0 11n {vdd} 21n 0)
xth ramp ramp_out vdd 0 mlc_refbuf

.tran 2p 21n

.control
run
let supply = v(vdd)[0]
let mid = supply / 2
meas tran t_in_r when v(ref_in)=mid rise=2
meas tran t_out_r when v(ref_buf)=mid rise=2
meas tran t_in_f when v(ref_in)=mid fall=2
meas tran t_out_f when v(ref_buf)=mid fall=2
meas tran t_r20 when v(ref_buf)='0.2*supply' rise=2
meas tran t_r80 when v(ref_buf)='0.8*supply' rise=2
meas tran t_f80 when v(ref_buf)='0.8*supply' fall=2
meas tran t_f20 when v(ref_buf)='0.2*supply' fall=2
meas tran t_out_r3 when v(ref_buf)=mid rise=3
meas tran i_rb avg i(vdd_rb) from=5.5n to=10.5n
meas tran v_up find v(ramp) when v(ramp_out)=mid rise=1
meas tran v_down find v(ramp) when v(ramp_out)=mid fall=1

let refbuf_rise_ps = 1e12 * (t_out_r - t_in_r)
let refbuf_fall_ps = 1e12 * (t_out_f - t_in_f)
let edge_rise_ps = 1e12 * (t_r80 - t_r20)
let edge_fall_ps = 1e12 * (t_f20 - t_f80)
let duty_pct = 100 * (t_out_f - t_out_r) / (t_out_r3 - t_out_r)
let vth_up_v = v_up
let vth_down_v = v_down
let hysteresis_mv = 1000 * (v_up - v_down)
let refbuf_uw = -1e6 * supply * i_rb
echo "refbuf_rise_ps = $&refbuf_rise_ps"
echo "refbuf_fall_ps = $&refbuf_fall_ps"
echo "edge_rise_ps = $&edge_rise_ps"
echo "edge_fall_ps = $&edge_fall_ps"
echo "duty_pct = $&duty_pct"
echo "vth_up_v = $&vth_up_v"
echo "vth_down_v = $&vth_down_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "refbuf_uw = $&refbuf_uw"
.endc
.end
