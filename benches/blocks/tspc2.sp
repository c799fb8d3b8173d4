mlc_tspc2 bench: logic clock from 200 MHz at 50, 30 and 70 % reference duty
* cells: mlc_tspc2

* supplies
vdut vdd_dut 0 {vdd}
vdrv vdd_drv 0 {vdd}

* reference: 40 ps source edges into a kit inverter, as the reference buffer output
vref ref_src 0 pulse({vdd} 0 0.5n 40p 40p 2.46n 5n)
xdrv ref_buf ref_src vdd_drv 0 sg13g2_inv_2
cwref ref_buf 0 5f

xdut ref_buf clk_logic vdd_dut 0 mlc_tspc2

* load: clock-tree root of the logic and its wire
cload clk_logic 0 10f
cwire clk_logic 0 10f

.tran 5p 32n

.control
setplot const
let high_level = @vdut[dc]
let half = 0.5 * high_level
compose ref_duty_pct values 50 30 70
let duty_pct = ref_duty_pct * 0
let period_ns = ref_duty_pct * 0
let delay_ps = ref_duty_pct * 0
let supply_ua = 0
let index = 0
repeat 3
  let low_time = 5n * (1 - ref_duty_pct[index] / 100) - 40p
  alter @vref[pulse] = [ $&high_level 0 0.5n 40p 40p $&low_time 5n ]
  run
  meas tran trise1 when v(clk_logic)=$&half rise=2
  meas tran tfall1 when v(clk_logic)=$&half fall=1 td=$&trise1
  meas tran trise2 when v(clk_logic)=$&half rise=3
  meas tran tref when v(ref_buf)=$&half rise=last to=$&trise2
  let period_ns[index] = 1e9 * (trise2 - trise1)
  let duty_pct[index] = 100 * (tfall1 - trise1) / (trise2 - trise1)
  let delay_ps[index] = 1e12 * (trise2 - tref)
  if index = 0
    meas tran idd avg i(vdut) from=10.5n to=30.5n
    let supply_ua = -1e6 * idd
  end
  let index = index + 1
end
print ref_duty_pct period_ns duty_pct delay_ps
let duty_worst = duty_pct[0]
if abs(duty_pct[1] - 50) > abs(duty_worst - 50)
  let duty_worst = duty_pct[1]
end
if abs(duty_pct[2] - 50) > abs(duty_worst - 50)
  let duty_worst = duty_pct[2]
end
let frequency_mhz = 1000 / period_ns[0]
let duty50_pct = duty_pct[0]
let delay = delay_ps[0]
let power_uw = supply_ua * high_level
echo "frequency_mhz = $&frequency_mhz"
echo "duty_pct = $&duty50_pct"
echo "duty_worst_pct = $&duty_worst"
echo "delay_ps = $&delay"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"
.endc

.end
