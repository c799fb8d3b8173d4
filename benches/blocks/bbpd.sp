mlc_bbpd bench: decision against fdiv lead, offset, current
* cells: mlc_bbpd

* supplies
vdut vdd_dut 0 {vdd}
vdrv vdd_drv 0 {vdd}

* Inputs through kit inverters from 40 ps source edges, two reference cycles. The first
* cycle sets early to the opposite of the expected decision, the second is judged.
vref ref_src 0 pwl(0 {vdd} 0.3n {vdd} 0.34n 0 2.8n 0 2.84n {vdd} 5.3n {vdd} 5.34n 0 7.8n 0 7.84n {vdd})
vdiv div_src 0 pwl(0 {vdd} 0.3n {vdd} 0.34n 0 2.8n 0 2.84n {vdd} 5.3n {vdd} 5.34n 0 7.8n 0 7.84n {vdd})
xdrvref ref_buf ref_src vdd_drv 0 sg13g2_inv_2
xdrvdiv fdiv div_src vdd_drv 0 sg13g2_inv_2
cwref ref_buf 0 5f
cwdiv fdiv 0 5f

xdut ref_buf fdiv early vdd_dut 0 mlc_bbpd

* load: synchroniser flip-flop D pin and wire
cload early 0 2f
cwire early 0 3f

.tran 5p 10.2n

.control
setplot const
let high_level = @vdut[dc]
let half = 0.5 * high_level

* decision of one second-cycle fdiv lead (ps), after a first cycle of the opposite sign
let lead = 0
let first = 0
let skew_ps = 0
let supply_ua = 0

* fixed leads
compose leads_ps values 5 2 1 0 (-1) (-2) (-5)
let decisions = leads_ps * 0
let index = 0
repeat 7
  let lead = leads_ps[index]
  let first = 50
  if lead > 0
    let first = -50
  end
  let t1 = 0.3n - 1e-12 * first
  let t2 = 5.3n - 1e-12 * lead
  let t1b = t1 + 40p
  let t1c = t1 + 2.5n
  let t1d = t1c + 40p
  let t2b = t2 + 40p
  let t2c = t2 + 2.5n
  let t2d = t2c + 40p
  alter @vdiv[pwl] = [ 0 $&high_level $&t1 $&high_level $&t1b 0 $&t1c 0 $&t1d $&high_level $&t2 $&high_level $&t2b 0 $&t2c 0 $&t2d $&high_level ]
  run
  meas tran early_mid find v(early) at=5.2n
  meas tran early_end find v(early) at=10.1n
  meas tran tref when v(ref_buf)=$&half rise=2
  meas tran tdiv when v(fdiv)=$&half rise=2
  let decisions[index] = early_end / high_level
  if index = 3
    let skew_ps = 1e12 * (tref - tdiv)
    meas tran idd avg i(vdut) from=0.2n to=5.2n
    let supply_ua = -1e6 * idd
  end
  let index = index + 1
end
print leads_ps decisions

* offset by bisection from either held state, judged 1.5 ns after the edge
setplot const
compose first_ps values 50 (-50)
let offsets_ps = first_ps * 0
let side = 0
repeat 2
  let lower = -5
  let upper = 5
  repeat 12
    let lead = (lower + upper) / 2
    let t1 = 0.3n + 1e-12 * first_ps[side]
    let t2 = 5.3n - 1e-12 * lead
    let t1b = t1 + 40p
    let t1c = t1 + 2.5n
    let t1d = t1c + 40p
    let t2b = t2 + 40p
    let t2c = t2 + 2.5n
    let t2d = t2c + 40p
    alter @vdiv[pwl] = [ 0 $&high_level $&t1 $&high_level $&t1b 0 $&t1c 0 $&t1d $&high_level $&t2 $&high_level $&t2b 0 $&t2c 0 $&t2d $&high_level ]
    tran 5p 6.8n
    meas tran early_end find v(early) at=6.8n
    if early_end > half
      let upper = lead
    else
      let lower = lead
    end
  end
  let offsets_ps[side] = (lower + upper) / 2
  let side = side + 1
end
let offset_ps = mean(offsets_ps)
let hysteresis_ps = offsets_ps[0] - offsets_ps[1]
let power_uw = supply_ua * high_level
let decision_p5 = decisions[0]
let decision_p2 = decisions[1]
let decision_p1 = decisions[2]
let decision_0 = decisions[3]
let decision_m1 = decisions[4]
let decision_m2 = decisions[5]
let decision_m5 = decisions[6]
echo "decision_p5 = $&decision_p5"
echo "decision_p2 = $&decision_p2"
echo "decision_p1 = $&decision_p1"
echo "decision_0 = $&decision_0"
echo "decision_m1 = $&decision_m1"
echo "decision_m2 = $&decision_m2"
echo "decision_m5 = $&decision_m5"
echo "input_skew_ps = $&skew_ps"
echo "offset_ps = $&offset_ps"
echo "hysteresis_ps = $&hysteresis_ps"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"
.endc

.end
