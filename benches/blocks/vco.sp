mlc_vco at typical: frequency and swing at codes 0, 15, 31 and vctrl 0.2 / 0.6 / 1.0 V in both modes, supply current, start-up gain
* cells: mlc_vco
.param code=15 tap=1

vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 20u
vtap tap_on 0 {vdd*tap}
vband4 band4 0 {vdd*floor(code/16)}
vband3 band3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vband2 band2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vband1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband0 band0 0 {vdd*(code-2*floor(code/2))}
vc vctrl 0 pwl(0 0.2 4.4n 0.2 4.41n 0.6 7.2n 0.6 7.21n 1.0)

xcoil tank_p tank_n tap_p tap_n vdd vss mlc_coil
xvco tank_p tank_n tap_p tap_n vctrl band4 band3 band2 band1 band0 tap_on ibias vdd vss mlc_vco

* Stand-in loads until mlc_qdiv and mlc_inj exist: on each tank side the gates of two
* 8u/0.13u NMOS (divider clock pairs, sources on a node held by a 1.5 mA tail) and the
* drain of one 10u/0.13u NMOS with its gate off (injection pair). They run from their own supply.
vld vld 0 {vdd}
xd1p vld tank_p s1 vss sg13_lv_nmos w=8u l=0.13u
xd1n vld tank_n s1 vss sg13_lv_nmos w=8u l=0.13u
id1 s1 vss 1.5m
xd2p vld tank_p s2 vss sg13_lv_nmos w=8u l=0.13u
xd2n vld tank_n s2 vss sg13_lv_nmos w=8u l=0.13u
id2 s2 vss 1.5m
xjp tank_p vss vss vss sg13_lv_nmos w=10u l=0.13u
xjn tank_n vss vss vss sg13_lv_nmos w=10u l=0.13u

* start-up kick, and a differential 1 A probe for the small-signal admittance
ikick tank_n tank_p pulse(0 4m 10p 10p 10p 100p)
iap 0 tank_p dc 0 ac 1
ian tank_n 0 dc 0 ac 1

.control
foreach tap 1 0
  if $tap = 1
    set mode = 64
  else
    set mode = 50
  end
  foreach code 0 15 31
    alterparam tap = $tap
    alterparam code = $code
    reset

    * start-up gain: (gm/2) over the tank conductance without the pair
    op
    let gm = @n.xvco.xm1.nsg13_lv_nmos[gm]
    set gmpair = "$&gm"
    ac lin 601 4g 8g
    let ydiff = 1/(v(tank_p)-v(tank_n))
    let yim = imag(ydiff)
    let yre = real(ydiff)
    meas ac fres when yim=0
    meas ac gres find yre when yim=0
    let gain = $gmpair/(2*(gres + $gmpair/2))
    echo "startup{$mode}_code{$code} = $&gain"

    * frequency, swing and current at vctrl 0.2, 0.6 and 1.0 V
    tran 3p 10n
    let dv = v(tank_p)-v(tank_n)
    let index = 0
    foreach level 0p2 0p6 1p0
      let t0 = 2.2e-9 + index*2.8e-9
      let t1 = t0 + 1.9e-9
      meas tran ta when dv=0 rise=1 td=$&t0
      meas tran tb when dv=0 rise=9 td=$&t0
      meas tran dvmax max dv from=$&t0 to=$&t1
      meas tran dvmin min dv from=$&t0 to=$&t1
      meas tran pmax max v(tank_p) from=$&t0 to=$&t1
      meas tran pmin min v(tank_p) from=$&t0 to=$&t1
      meas tran isup avg i(vdd) from=$&t0 to=$&t1
      let freq = 8/(tb-ta)/1e9
      let swing = (dvmax-dvmin)/2
      let current = -isup*1e3
      echo "f{$mode}_code{$code}_vc{$level}_ghz = $&freq"
      echo "swing{$mode}_code{$code}_vc{$level}_vpk = $&swing"
      echo "tankp{$mode}_code{$code}_vc{$level}_max = $&pmax"
      echo "tankp{$mode}_code{$code}_vc{$level}_min = $&pmin"
      echo "idd{$mode}_code{$code}_vc{$level}_ma = $&current"
      let index = index + 1
    end
  end
end
.endc
.end
