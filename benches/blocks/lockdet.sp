mlc_lockdet bench: window edges, en, supply current and input load
* cells: mlc_refbuf mlc_lockdet

* supplies
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* Two 200 MHz reference cycles through 50 ohm and the real receiver. fdiv comes from kit
* inverters, centred in the first cycle and shifted in the second, which is the one judged.
vref ref_src 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd} 8.5n {vdd} 8.55n 0)
rref ref_src ref_in 50
xrefbuf ref_in ref_buf vdd 0 mlc_refbuf
vdiv div_src 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd} 8.5n {vdd} 8.55n 0)
xdiv1 div_mid div_src vdd 0 sg13g2_inv_2
xdiv2 fdiv div_mid vdd 0 sg13g2_inv_8

* other loads on the two nets, and zero-volt sources that carry the pin current
cref ref_buf 0 20f
cdiv fdiv 0 30f
vrefpin ref_buf ref_pin 0
vdivpin fdiv div_pin 0

* en low at the start clears the flip-flop, so the first cycle must set it
ven en 0 pwl(0 0 0.5n 0 0.55n {vdd})
xdut ref_pin div_pin en in_window vdd_dut 0 mlc_lockdet
cout in_window 0 3f

.tran 5p 11n

.control
* Every vector is made in the const plot before the first run, because each tran makes a new
* plot current and would hide vectors made in the one before.
setplot const
let high_level = @vdut[dc]
let half = 0.5 * high_level
let skew_ps = 0
let lag_ps = 0
let inside = 0
let near = 0
let far = 0
let near_lag = 0
let far_lag = 0
let shift = 0
let t2 = 0
let t2b = 0
let t2c = 0
let t2d = 0
let step = 0
let side = 0
let in_window_centre = 0
let in_window_held = 0
let in_window_cleared = 0
let in_window_en_low = 0
let en_clear_ps = 0
let supply_ua = 0
let power_uw = 0
let cin_ref_ff = 0
let cin_div_ff = 0
compose far_ps values (-200) 200
let edges_ps = far_ps * 0

* centred run: capture, hold for the cycle, current and pin charge
run
meas tran tref when v(ref_buf)=$&half rise=2
meas tran tdiv when v(fdiv)=$&half rise=2
meas tran first_cycle find v(in_window) at=5.9n
meas tran second_cycle find v(in_window) at=10.9n
meas tran idd avg i(vdut) from=6n to=11n
meas tran qref integ i(vrefpin) from=5.95n to=6.6n
meas tran qdiv integ i(vdivpin) from=5.95n to=6.6n
let skew_ps = 1e12 * (tdiv - tref)
let in_window_centre = first_cycle / high_level
let in_window_held = second_cycle / high_level
let supply_ua = -1e6 * idd
let power_uw = supply_ua * high_level
let cin_ref_ff = 1e15 * qref / high_level
let cin_div_ff = 1e15 * qdiv / high_level

* en falling after lock clears in_window at once
alter @ven[pwl] = [ 0 0 0.5n 0 0.55n $&high_level 9.5n $&high_level 9.55n 0 ]
tran 5p 11n
meas tran en_fall when v(en)=$&half fall=1
meas tran window_fall when v(in_window)=$&half fall=1
meas tran cleared find v(in_window) at=10.9n
let en_clear_ps = 1e12 * (window_fall - en_fall)
let in_window_cleared = cleared / high_level

* en held low through two centred cycles
alter @ven[pwl] = [ 0 0 11n 0 ]
tran 5p 11n
meas tran held_low max v(in_window) from=0.6n to=11n
let in_window_en_low = held_low / high_level
alter @ven[pwl] = [ 0 0 0.5n 0 0.55n $&high_level ]

* Window edges by bisection of the second-cycle shift, outwards from zero pin lag on either side.
* Each side starts by checking that its near end is in the window and its far end is not.
repeat 2
  let near = 0 - skew_ps
  let far = far_ps[side]
  let step = 0
  repeat 12
    if step = 0
      let shift = near
    end
    if step = 1
      let shift = far
    end
    if step > 1
      let shift = (near + far) / 2
    end
    let t2 = 6n + 1e-12 * shift
    let t2b = t2 + 50p
    let t2c = t2 + 2.5n
    let t2d = t2c + 50p
    alter @vdiv[pwl] = [ 0 0 1n 0 1.05n $&high_level 3.5n $&high_level 3.55n 0 $&t2 0 $&t2b $&high_level $&t2c $&high_level $&t2d 0 ]
    tran 5p 8n
    meas tran tref when v(ref_buf)=$&half rise=2
    meas tran tdiv when v(fdiv)=$&half rise=2
    meas tran judged find v(in_window) at=7.9n
    let lag_ps = 1e12 * (tdiv - tref)
    let inside = judged / high_level
    if step = 0
      if inside < 0.5
        echo "error: side $&side, in_window low at zero lag"
      end
      let near_lag = lag_ps
    end
    if step = 1
      if inside > 0.5
        echo "error: side $&side, in_window high at $&lag_ps ps"
      end
      let far_lag = lag_ps
    end
    if step > 1
      if inside > 0.5
        let near = shift
        let near_lag = lag_ps
      else
        let far = shift
        let far_lag = lag_ps
      end
    end
    let step = step + 1
  end
  let edges_ps[side] = (near_lag + far_lag) / 2
  let side = side + 1
end
setplot const
let window_lo_ps = edges_ps[0]
let window_hi_ps = edges_ps[1]
let window_width_ps = window_hi_ps - window_lo_ps
let window_centre_ps = (window_hi_ps + window_lo_ps) / 2

echo "input_skew_ps = $&skew_ps"
echo "in_window_centre = $&in_window_centre"
echo "in_window_held = $&in_window_held"
echo "window_lo_ps = $&window_lo_ps"
echo "window_hi_ps = $&window_hi_ps"
echo "window_width_ps = $&window_width_ps"
echo "window_centre_ps = $&window_centre_ps"
echo "in_window_en_low = $&in_window_en_low"
echo "in_window_cleared = $&in_window_cleared"
echo "en_clear_ps = $&en_clear_ps"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"
echo "cin_ref_ff = $&cin_ref_ff"
echo "cin_div_ff = $&cin_div_ff"
.endc

.end
