mlc_cml2cmos bench: CML to CMOS at 3.2 and 2.5 GHz into the divide-by-16
* cells: mlc_cml2cmos mlc_tspc16

* Divider output stand-in: a sine I clock at the loaded divider's typical level
* (0.84 V mean, 0.53 V differential amplitude), then at its slow_hot m64 level.
.param fck=3.2e9
.param vcm=0.84
.param amp=0.265

vc vddc 0 {vdd}
vt vddt 0 {vdd}
vip i_p 0 sin({vcm} {amp} {fck} 0 0 0)
vin i_n 0 sin({vcm} {amp} {fck} 0 0 180)

xconv i_p i_n ck_cmos vddc 0 mlc_cml2cmos
xdiv ck_cmos fdiv vddt 0 mlc_tspc16

.control
set noaskquit
compose fcks values 3.2e9 2.5e9 3.2e9
compose cms values 0.84 0.84 0.82
compose amps values 0.265 0.265 0.175
let k = 0
while k < 3
  let f = fcks[k]
  let cm = cms[k]
  let a = amps[k]
  alterparam fck = $&f
  alterparam vcm = $&cm
  alterparam amp = $&a
  reset
  let tstop = 40 / f
  tran 0.5p $&tstop
  let di = v(i_p) - v(i_n)
  let vh = 0.5 * v(vddc)
  let dc = v(ck_cmos) - vh
  meas tran tin0 when di=0 rise=20
  meas tran tin10 when di=0 rise=30
  let t0 = tin0
  let t1 = tin10
  meas tran tcr when dc=0 rise=1 td=$&t0
  meas tran tif when di=0 fall=1 td=$&t0
  meas tran tcf when dc=0 fall=1 td=$&tif
  meas tran tcr10 when dc=0 rise=1 td=$&t1
  meas tran ic avg i(vc) from=$&t0 to=$&t1
  let dq1 = v(xdiv.q1) - vh
  meas tran tq1a when dq1=0 rise=1 td=$&t0
  meas tran tq1b when dq1=0 rise=5 td=$&t0
  let tper = (tin10 - tin0) / 10
  let delay_rise = tcr - tin0
  let delay_fall = tcf - tif
  let duty = 100 * (tcf - tcr) / tper
  let fck_out = 10 / (tcr10 - tcr)
  let power = -ic * v(vddc)[0]
  if k = 0
    set tag = 32
  end
  if k = 1
    set tag = 25
  end
  if k = 2
    set tag = _weak32
  end
  let fck_out = fck_out / 1e9
  let delay_rise = delay_rise * 1e12
  let delay_fall = delay_fall * 1e12
  let power = power * 1e3
  let fstage = 4 / (tq1b - tq1a) / 1e9
  meas tran ckmax max v(ck_cmos) from=$&t0 to=$&t1
  meas tran ckmin min v(ck_cmos) from=$&t0 to=$&t1
  echo "ck_freq{$tag}_ghz = $&fck_out"
  echo "ck_duty{$tag}_pct = $&duty"
  echo "ck_delay_rise{$tag}_ps = $&delay_rise"
  echo "ck_delay_fall{$tag}_ps = $&delay_fall"
  echo "ck_high{$tag}_v = $&ckmax"
  echo "ck_low{$tag}_v = $&ckmin"
  echo "conv_power{$tag}_mw = $&power"
  echo "tspc_stage1{$tag}_ghz = $&fstage"
  let k = k + 1
end
.endc
.end
