mlc_qdiv bench: divider from the tank at 6.4 and 5.0 GHz, loaded by four drivers and the converter
* cells: mlc_qdiv mlc_cml2cmos mlc_driver

.param fin=6.4e9
.param amp=0.35

* supplies
vq vddq 0 {vdd}
vl vddl 0 {vdd}
vc vddc 0 {vdd}
vn vlane 0 {vdd}
ib vddq ibias 20u

* tank stand-in, 100 ohm a side
vtp tsp 0 sin({vdd} {amp} {fin} 0 0 0)
vtn tsn 0 sin({vdd} {amp} {fin} 0 0 180)
rtp tsp tpr 100
rtn tsn tank_n 100
vsp tpr tank_p 0

xdiv tank_p tank_n i_p i_n q_p q_n ibias vddq 0 mlc_qdiv
xconv i_p i_n ck_cmos vddc 0 mlc_cml2cmos
* clock gates of the first TSPC stage and wire, estimated
cck ck_cmos 0 8f

* two loaded drivers on each output
xdi1 i_p i_n di1_p di1_n bdi1 vddl 0 mlc_driver
xdi2 i_p i_n di2_p di2_n bdi2 vddl 0 mlc_driver
xdq1 q_p q_n dq1_p dq1_n bdq1 vddl 0 mlc_driver
xdq2 q_p q_n dq2_p dq2_n bdq2 vddl 0 mlc_driver
ibdi1 vddl bdi1 20u
ibdi2 vddl bdi2 20u
ibdq1 vddl bdq1 20u
ibdq2 vddl bdq2 20u
xli1 di1_p di1_n vlane 0 mlc_lanes
xli2 di2_p di2_n vlane 0 mlc_lanes
xlq1 dq1_p dq1_n vlane 0 mlc_lanes
xlq2 dq2_p dq2_n vlane 0 mlc_lanes

* start-up kick, so the ring leaves its balanced state
ikick i_p 0 pulse(0 0.5m 20p 10p 10p 50p 1)

.control
set noaskquit
compose fins values 6.4e9 5.0e9
let k = 0
while k < 2
  let f = fins[k]
  alterparam fin = $&f
  reset
  let tstop = 80 / f
  tran 0.5p $&tstop
  let di = v(i_p) - v(i_n)
  let dq = v(q_p) - v(q_n)

* crossings of 12 output cycles after 13 of settling, at the divider and at one driver pair
  let drv_i = v(di1_p) - v(di1_n)
  let drv_q = v(dq1_p) - v(dq1_n)
  let m = 0
  while m < 2
    if m = 0
      let ai = di
      let aq = dq
    else
      let ai = drv_i
      let aq = drv_q
    end
    let sum_duty_i = 0
    let sum_duty_q = 0
    let sum_quad = 0
    let max_quad = -1e3
    let min_quad = 1e3
    let r = 14
    while r < 26
      meas tran tir when ai=0 rise=$&r
      meas tran tif when ai=0 fall=1 td=$&tir
      meas tran tqr when aq=0 rise=1 td=$&tir
      meas tran tqf when aq=0 fall=1 td=$&tif
      meas tran tnext when ai=0 rise=1 td=$&tif
      let per = tnext - tir
      let sum_duty_i = sum_duty_i + (tif - tir) / per
      let sum_duty_q = sum_duty_q + (tqf - tqr) / per
      let quad_r = 360 * (tqr - tir) / per - 90
      let quad_f = 360 * (tqf - tif) / per - 90
      let sum_quad = sum_quad + quad_r + quad_f
      let max_quad = max(max_quad, max(quad_r, quad_f))
      let min_quad = min(min_quad, min(quad_r, quad_f))
      let r = r + 1
    end
    if m = 0
      let duty_i = 100 * sum_duty_i / 12
      let duty_q = 100 * sum_duty_q / 12
      let quad_error = sum_quad / 24
      let quad_spread = max_quad - min_quad
    else
      let duty_i_drv = 100 * sum_duty_i / 12
      let duty_q_drv = 100 * sum_duty_q / 12
      let quad_error_drv = sum_quad / 24
    end
    let m = m + 1
  end
  meas tran t0 when di=0 rise=14
  meas tran t1 when di=0 rise=26
  let t0 = t0
  let t1 = t1
  let fout = 12 / (t1 - t0) / 1e9

* levels and supply
  meas tran vimax max di from=$&t0 to=$&t1
  meas tran vimin min di from=$&t0 to=$&t1
  meas tran vqmax max dq from=$&t0 to=$&t1
  meas tran vqmin min dq from=$&t0 to=$&t1
  meas tran vlow min v(i_p) from=$&t0 to=$&t1
  meas tran vhigh max v(i_p) from=$&t0 to=$&t1
  meas tran vcm avg v(i_p) from=$&t0 to=$&t1
  meas tran vtail min v(xdi1.tail_pre) from=$&t0 to=$&t1
  meas tran iq avg i(vq) from=$&t0 to=$&t1
  let swing_i = (vimax - vimin) / 2
  let swing_q = (vqmax - vqmin) / 2
  let idd = -1e3 * iq

* clock input admittance a side, from the fundamentals over 20 input cycles
  let tw = t0 + 20 / f
  let w = 2 * pi * f
  let icos = i(vsp) * cos(w * time)
  let isin = i(vsp) * sin(w * time)
  let vcos = (v(tank_p) - v(vddq)) * cos(w * time)
  let vsin = (v(tank_p) - v(vddq)) * sin(w * time)
  meas tran ic1 integ icos from=$&t0 to=$&tw
  meas tran is1 integ isin from=$&t0 to=$&tw
  meas tran vc1 integ vcos from=$&t0 to=$&tw
  meas tran vs1 integ vsin from=$&t0 to=$&tw
  let vmag2 = vc1 * vc1 + vs1 * vs1
  let cin = 1e15 * (ic1 * vs1 - is1 * vc1) / vmag2 / w
  let rin = 1e-3 * vmag2 / (ic1 * vc1 + is1 * vs1)

  if k = 0
    set tag = 64
  else
    set tag = 50
  end
  echo "fout{$tag}_ghz = $&fout"
  echo "swing_i{$tag}_v = $&swing_i"
  echo "swing_q{$tag}_v = $&swing_q"
  echo "out_high{$tag}_v = $&vhigh"
  echo "out_low{$tag}_v = $&vlow"
  echo "out_cm{$tag}_v = $&vcm"
  echo "quad_error{$tag}_deg = $&quad_error"
  echo "quad_spread{$tag}_deg = $&quad_spread"
  echo "duty_i{$tag}_pct = $&duty_i"
  echo "duty_q{$tag}_pct = $&duty_q"
  echo "quad_error_drv{$tag}_deg = $&quad_error_drv"
  echo "duty_i_drv{$tag}_pct = $&duty_i_drv"
  echo "duty_q_drv{$tag}_pct = $&duty_q_drv"
  echo "idd{$tag}_ma = $&idd"
  echo "cin{$tag}_ff = $&cin"
  echo "rin{$tag}_kohm = $&rin"
  echo "driver_tail_min{$tag}_v = $&vtail"
  let k = k + 1
end
.endc
.end
