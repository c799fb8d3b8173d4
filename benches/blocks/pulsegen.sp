pulsegen: delay from ref_in to the pulse centre, step, span, width and supply current
* cells: mlc_refbuf mlc_pulsegen mlc_inj
* The pulse generator drives a real mlc_inj with its drains on vdd, and ref_buf carries 20 fF for the
* PFD, bbpd, TSPC and wire. One run steps the code between reference edges, 0.5 ns before each:
* edge 2 code 0, edge 3 code 1, edge 4 code 64, edge 5 code 127, edge 6 code 0 with width_sel low.

vdd vdd 0 {vdd}
vdd_rb vdd_rb 0 {vdd}
vdd_pg vdd_pg 0 {vdd}
vref src 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rsrc src ref_in 50
xrb ref_in ref_buf vdd_rb 0 mlc_refbuf
cload ref_buf 0 20f

* code schedule
vd6 dly6 0 pwl(0 0 15.5n 0 15.55n {vdd} 25.5n {vdd} 25.55n 0)
vd5 dly5 0 pwl(0 0 20.5n 0 20.55n {vdd} 25.5n {vdd} 25.55n 0)
vd4 dly4 0 pwl(0 0 20.5n 0 20.55n {vdd} 25.5n {vdd} 25.55n 0)
vd3 dly3 0 pwl(0 0 20.5n 0 20.55n {vdd} 25.5n {vdd} 25.55n 0)
vd2 dly2 0 pwl(0 0 20.5n 0 20.55n {vdd} 25.5n {vdd} 25.55n 0)
vd1 dly1 0 pwl(0 0 20.5n 0 20.55n {vdd} 25.5n {vdd} 25.55n 0)
vd0 dly0 0 pwl(0 0 10.5n 0 10.55n {vdd} 15.5n {vdd} 15.55n 0 20.5n 0 20.55n {vdd} 25.5n {vdd} 25.55n 0)
vws wsel 0 pwl(0 {vdd} 25.5n {vdd} 25.55n 0)
ven en 0 {vdd}
xpg ref_buf dly6 dly5 dly4 dly3 dly2 dly1 dly0 wsel en pulse_p pulse_n vdd_pg 0 mlc_pulsegen

vtank tank vdd 0
iib vdd ib 20u
xinj pulse_p pulse_n tank tank ib vdd 0 mlc_inj

.tran 2p 31n

.control
run

* edges
meas tran ta2 when v(ref_in)='vdd/2' rise=2
meas tran tb2 when v(ref_buf)='vdd/2' rise=2
meas tran tf2 when v(ref_buf)='vdd/2' fall=2
meas tran tg2 when v(ref_in)='vdd/2' fall=2
meas tran tp2 when v(pulse_p)='vdd/2' rise=2
meas tran tq2 when v(pulse_p)='vdd/2' fall=2
meas tran tn2 when v(pulse_n)='vdd/2' fall=2
meas tran tm2 when v(pulse_n)='vdd/2' rise=2
meas tran ta3 when v(ref_in)='vdd/2' rise=3
meas tran tp3 when v(pulse_p)='vdd/2' rise=3
meas tran tq3 when v(pulse_p)='vdd/2' fall=3
meas tran ta4 when v(ref_in)='vdd/2' rise=4
meas tran tp4 when v(pulse_p)='vdd/2' rise=4
meas tran tq4 when v(pulse_p)='vdd/2' fall=4
meas tran ta5 when v(ref_in)='vdd/2' rise=5
meas tran tp5 when v(pulse_p)='vdd/2' rise=5
meas tran tq5 when v(pulse_p)='vdd/2' fall=5
meas tran tp6 when v(pulse_p)='vdd/2' rise=6
meas tran tq6 when v(pulse_p)='vdd/2' fall=6

* burst charge and peak, supply currents over whole periods
meas tran q64 integ i(vtank) from=5.5n to=10.5n
meas tran peak64 min i(vtank) from=5.5n to=10.5n
meas tran q50 integ i(vtank) from=25.55n to=30.55n
meas tran peak50 min i(vtank) from=25.55n to=30.55n
meas tran i_rb avg i(vdd_rb) from=5.5n to=10.5n
meas tran i_pg0 avg i(vdd_pg) from=5.5n to=10.5n
meas tran i_pg127 avg i(vdd_pg) from=20.55n to=25.5n
meas tran i_inj avg i(vdd) from=5.5n to=10.5n

* figures
let supply = v(vdd)[0]
let refbuf_ps = 1e12 * (tb2 - ta2)
let refbuf_fall_ps = 1e12 * (tf2 - tg2)
let dly0_ps = 1e12 * ((tp2 + tq2) / 2 - ta2)
let dly1_ps = 1e12 * ((tp3 + tq3) / 2 - ta3)
let dly64_ps = 1e12 * ((tp4 + tq4) / 2 - ta4)
let dly127_ps = 1e12 * ((tp5 + tq5) / 2 - ta5)
let dly_span_ps = dly127_ps - dly0_ps
let dly_step_ps = dly_span_ps / 127
let dly_lsb_ps = dly1_ps - dly0_ps
let width64_ps = 1e12 * (tq2 - tp2)
let width50_ps = 1e12 * (tq6 - tp6)
let burst64_ps = 1e12 * q64 / peak64
let burst50_ps = 1e12 * q50 / peak50
let ipeak_ma = -1e3 * peak64
let lead_on_ps = 1e12 * (tp2 - tn2)
let lag_off_ps = 1e12 * (tm2 - tq2)
let refbuf_uw = -1e6 * supply * i_rb
let pulsegen_uw = -1e6 * supply * i_pg0
let pulsegen127_uw = -1e6 * supply * i_pg127
let inj_uw = -1e6 * supply * i_inj
echo "refbuf_ps = $&refbuf_ps"
echo "refbuf_fall_ps = $&refbuf_fall_ps"
echo "dly0_ps = $&dly0_ps"
echo "dly64_ps = $&dly64_ps"
echo "dly127_ps = $&dly127_ps"
echo "dly_span_ps = $&dly_span_ps"
echo "dly_step_ps = $&dly_step_ps"
echo "dly_lsb_ps = $&dly_lsb_ps"
echo "width64_ps = $&width64_ps"
echo "width50_ps = $&width50_ps"
echo "burst64_ps = $&burst64_ps"
echo "burst50_ps = $&burst50_ps"
echo "ipeak_ma = $&ipeak_ma"
echo "lead_on_ps = $&lead_on_ps"
echo "lag_off_ps = $&lag_off_ps"
echo "refbuf_uw = $&refbuf_uw"
echo "pulsegen_uw = $&pulsegen_uw"
echo "pulsegen127_uw = $&pulsegen127_uw"
echo "inj_uw = $&inj_uw"
.endc
.end
