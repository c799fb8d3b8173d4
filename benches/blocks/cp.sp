mlc_cp bench: up and down currents, static phase offset, force taps, frozen hold, supply
* cells: mlc_cp mlc_lpf

* The 20 uA bias inputs are ideal here, and the V/R reference has its own bench.
* up and dn come from a model of the PFD built from kit cells (a nand2 and four inverters in the
* reset path, nand2 and inv_2 at the outputs), so the pulse width follows the corner.

.param period=5n edge=40p

vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vhigh high 0 {vdd}

* code
vb5 b5 0 {vdd}
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* PFD model
vref ref_sq 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period} 9)
vfb fb_sq 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period} 9)
xref_b ref_b ref_sq vdd_logic 0 sg13g2_inv_1
xfb_b fb_b fb_sq vdd_logic 0 sg13g2_inv_1
xref_a ref_a ref_b vdd_logic 0 sg13g2_inv_1
xfb_a fb_a fb_b vdd_logic 0 sg13g2_inv_1
xboth both_bar ref_a fb_a vdd_logic 0 sg13g2_nand2_1
xdelay1 delay1 both_bar vdd_logic 0 sg13g2_inv_1
xdelay2 delay2 delay1 vdd_logic 0 sg13g2_inv_1
xdelay3 delay3 delay2 vdd_logic 0 sg13g2_inv_1
xdelay4 reset_bar delay3 vdd_logic 0 sg13g2_inv_1
xup_gate up_bar ref_a reset_bar vdd_logic 0 sg13g2_nand2_1
xdn_gate dn_bar fb_a reset_bar vdd_logic 0 sg13g2_nand2_1
xup_out up up_bar vdd_logic 0 sg13g2_inv_2
xdn_out dn dn_bar vdd_logic 0 sg13g2_inv_2
cw_up up 0 3f
cw_dn dn 0 3f

* pump with vctrl held by a source
vhold vc 0 {vdd/2}
ipump vdd ib dc 20u
vsupply vdd_pump vdd 0
xpump up dn b5 b4 b3 b2 b1 b0 high 0 0 vc ib vdd_pump 0 mlc_cp

* second pump on the filter and a varactor estimate, frozen throughout, for the force taps and the hold
* 10 (0.5 vdd) at the start, 01 from 1 us, 11 from 9 us, 10 from 17 us, released at 25 us
* From 25.8 us up leads dn by 1 ns every cycle, so the frozen pump sees busy inputs.
vforce1 f1 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 9u 0 9.001u {vdd} 25u {vdd} 25.001u 0)
vforce0 f0 0 pwl(0 0 1u 0 1.001u {vdd} 17u {vdd} 17.001u 0)
vbusy_up busy_up 0 pulse(0 {vdd} 25.8u {edge} {edge} 1.1n {period} 240)
vbusy_dn busy_dn 0 pulse(0 {vdd} 25.801u {edge} {edge} 0.1n {period} 240)
xbusy_up_b busy_up_b busy_up vdd_logic 0 sg13g2_inv_1
xbusy_dn_b busy_dn_b busy_dn vdd_logic 0 sg13g2_inv_1
xbusy_up bup busy_up_b vdd_logic 0 sg13g2_inv_2
xbusy_dn bdn busy_dn_b vdd_logic 0 sg13g2_inv_2
iforce vdd ib_force dc 20u
vsupply_force vdd_force vdd 0
xforce bup bdn high 0 0 0 0 0 0 f1 f0 vc_force ib_force vdd_force 0 mlc_cp
xfilter vc_force vdd 0 mlc_lpf
* varactor estimate: eight slices of w=2u l=0.5u ng=2, source and drain on vctrl, gates on the tank at vdd
xvaractor vc_force vdd vc_force 0 sg13_lv_nmos w=2u l=0.5u ng=2 rfmode=1 m=8

.control
set noaskquit
let supply_value = @vhigh[dc]
set supply = $&supply_value

* currents from 0.2 to 1.0 V and parked supply, codes 24, 32 and 63
foreach code 24 32 63
  let bits = $code
  let level = $supply*floor(bits/32)
  alter vb5 dc = $&level
  let bits = bits - 32*floor(bits/32)
  let level = $supply*floor(bits/16)
  alter vb4 dc = $&level
  let bits = bits - 16*floor(bits/16)
  let level = $supply*floor(bits/8)
  alter vb3 dc = $&level
  let bits = bits - 8*floor(bits/8)
  let level = $supply*floor(bits/4)
  alter vb2 dc = $&level
  let bits = bits - 4*floor(bits/4)
  let level = $supply*floor(bits/2)
  alter vb1 dc = $&level
  let bits = bits - 2*floor(bits/2)
  let level = $supply*bits
  alter vb0 dc = $&level
  op
  let parked_ua = -i(vsupply)*1e6
  echo "supply{$code}_ua = $&parked_ua"
  alter @vref[pulse] = [ $supply $supply 1n 40p 40p 2.46n 5n 9 ]
  dc vhold 0.2 1.0 0.02
  let up_ua = i(vhold)*1e6
  set up_plot = $curplot
  alter @vref[pulse] = [ 0 0 1n 40p 40p 2.46n 5n 9 ]
  alter @vfb[pulse] = [ $supply $supply 1n 40p 40p 2.46n 5n 9 ]
  dc vhold 0.2 1.0 0.02
  let dn_ua = -i(vhold)*1e6
  let up_ua = {$up_plot}.up_ua
  let mismatch = 200*abs(up_ua - dn_ua)/(up_ua + dn_ua)
  let worst = maximum(mismatch)
  let worst_window = maximum(mismatch[5,35])
  let flat = 100*(maximum(up_ua[5,35]) - minimum(up_ua[5,35]))/up_ua[20]
  let up_mid = up_ua[20]
  let dn_mid = dn_ua[20]
  let up_low = up_ua[0]
  let up_high = up_ua[40]
  echo "icp{$code}_up_ua = $&up_mid"
  echo "icp{$code}_dn_ua = $&dn_mid"
  echo "icp{$code}_up_at_0v2_ua = $&up_low"
  echo "icp{$code}_up_at_1v0_ua = $&up_high"
  echo "icp{$code}_spread_0v3_0v9_pct = $&flat"
  echo "mismatch{$code}_pct = $&worst"
  echo "mismatch{$code}_0v3_0v9_pct = $&worst_window"
  alter @vfb[pulse] = [ 0 0 1n 40p 40p 2.46n 5n 9 ]
end
alter vb5 dc = $supply
alter vb4 dc = 0
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
alter @vref[pulse] = [ 0 $supply 1n 40p 40p 2.46n 5n 9 ]

* static phase offset at code 32: net charge in the ninth cycle against the lag of fb
* Offsets of -3, 0 and +3 ps at vctrl 0.6 V, then 0 and +3 ps at 0.4 V and 0.8 V.
save i(vhold) i(vsupply)
setplot const
compose lags_ps values -3 0 3 0 3 0 3
compose holds values 0.6 0.6 0.6 0.4 0.4 0.8 0.8
let charge_fc = lags_ps*0
let index = 0
repeat 7
  let fb_delay = 1e-9 + lags_ps[index]*1e-12
  let hold_level = holds[index]
  alter @vfb[pulse] = [ 0 $supply $&fb_delay 40p 40p 2.46n 5n 9 ]
  alter vhold dc = $&hold_level
  tran 20p 44n
  meas tran charge integ i(vhold) from=38.5n to=43.5n
  meas tran supply_avg avg i(vsupply) from=38.5n to=43.5n
  let charge_fc[index] = charge*1e15
  if index = 1
    let switching_ua = -supply_avg*1e6
    set switching_ua = "$&switching_ua"
  end
  let index = index + 1
end
let gain_ua = (charge_fc[2] - charge_fc[0])/6e-3
let spo_ps = -charge_fc[1]/(gain_ua*1e-3)
let gain_0v4_ua = (charge_fc[4] - charge_fc[3])/3e-3
let spo_0v4_ps = -charge_fc[3]/(gain_0v4_ua*1e-3)
let gain_0v8_ua = (charge_fc[6] - charge_fc[5])/3e-3
let spo_0v8_ps = -charge_fc[5]/(gain_0v8_ua*1e-3)
let q0_fc = charge_fc[1]
echo "charge_at_zero_lag_fc = $&q0_fc"
echo "pump_gain_ua = $&gain_ua"
echo "static_phase_offset_ps = $&spo_ps"
echo "static_phase_offset_0v4_ps = $&spo_0v4_ps"
echo "static_phase_offset_0v8_ps = $&spo_0v8_ps"
echo "supply32_switching_ua = $switching_ua"
let power_uw = $switching_ua*$supply
echo "power32_uw = $&power_uw"

* force taps, settling and the frozen hold
save v(vc_force) i(vsupply_force)
tran 2n 27u 0 50n
meas tran force01_v find v(vc_force) at=8.9u
meas tran force11_v find v(vc_force) at=16.9u
meas tran force10_v find v(vc_force) at=24.9u
let level01 = force01_v + 1m
let level11 = force11_v - 1m
let level10 = force10_v + 1m
meas tran t01 when v(vc_force)=$&level01 cross=last from=1u to=8.9u
meas tran t11 when v(vc_force)=$&level11 cross=last from=9u to=16.9u
meas tran t10 when v(vc_force)=$&level10 cross=last from=17u to=24.9u
meas tran quiet_start find v(vc_force) at=25.2u
meas tran quiet_end find v(vc_force) at=25.7u
meas tran held_start find v(vc_force) at=26u
meas tran held_end find v(vc_force) at=27u
meas tran forcing avg i(vsupply_force) from=24u to=24.9u
meas tran idle avg i(vsupply_force) from=25.2u to=25.7u
let force01_ratio = force01_v/$supply
let force11_ratio = force11_v/$supply
let force10_ratio = force10_v/$supply
let settle_to_01_us = (t01 - 1u)*1e6
let settle_to_11_us = (t11 - 9u)*1e6
let settle_to_10_us = (t10 - 17u)*1e6
let frozen_drift_uv = (held_end - held_start)*1e6
let quiet_drift_uv_per_us = (quiet_end - quiet_start)*2e6
let ladder_ua = (idle - forcing)*1e6
let frozen_supply_ua = -idle*1e6
echo "force01_ratio = $&force01_ratio"
echo "force10_ratio = $&force10_ratio"
echo "force11_ratio = $&force11_ratio"
echo "settle_to_01_us = $&settle_to_01_us"
echo "settle_to_11_us = $&settle_to_11_us"
echo "settle_to_10_us = $&settle_to_10_us"
echo "frozen_drift_uv = $&frozen_drift_uv"
echo "quiet_drift_uv_per_us = $&quiet_drift_uv_per_us"
echo "ladder_ua = $&ladder_ua"
echo "frozen_supply_ua = $&frozen_supply_ua"
.endc

.end
