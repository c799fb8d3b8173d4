mlc_driver testbench: stand-in divider stage and lane loads at 3.2 and 2.5 GHz
* cells: mlc_driver
* mlc_lanes comes from models/lanes.sp, which the runner prepends with the kit models.

* supplies
* Each driver under test has its own supply so that its current is read alone.
* The lanes have theirs because they sit outside the block.
vsup vsup 0 {vdd}
vdut32 dut32 0 {vdd}
vdut25 dut25 0 {vdd}
vlane vlane 0 {vdd}

* stand-in for the divider's output stage
* A latch output pair with 400 ohm loads on a 1.25 mA tail and a 40 ohm common drop
* gives about 0.5 V differential amplitude at vdd - 0.3 V. Its gates get 30 ps edges,
* and 20 fF a side stands for the latch's own drains and cross pair.
.param rdiv=400 idiv=1.25m rcm=40 cdiv=20f
.param tp32=312.5p tp25=400p tedge=30p
.param vgh={vdd} vgl={vdd-0.6}

* 3.2 GHz
vgp32 gp32 0 pulse({vgl} {vgh} 0 {tedge} {tedge} {tp32/2-tedge} {tp32})
vgn32 gn32 0 pulse({vgh} {vgl} 0 {tedge} {tedge} {tp32/2-tedge} {tp32})
rcm32 vsup top32 {rcm}
rlp32 top32 in32_n {rdiv}
rln32 top32 in32_p {rdiv}
xsp32 in32_n gp32 src32 0 sg13_lv_nmos w=16u l=0.13u ng=4
xsn32 in32_p gn32 src32 0 sg13_lv_nmos w=16u l=0.13u ng=4
itail32 src32 0 {idiv}
cdp32 in32_p 0 {cdiv}
cdn32 in32_n 0 {cdiv}

* the other driver on this divider output, and the converter input (10 fF estimate)
xpeer32 in32_p in32_n peer32_p peer32_n ipeer32 vsup 0 mlc_driver
ipeer32 vsup ipeer32 20u
xlpeer32 peer32_p peer32_n vlane 0 mlc_lanes
cconv32p in32_p 0 10f
cconv32n in32_n 0 10f

xdut32 in32_p in32_n out32_p out32_n ibias32 dut32 0 mlc_driver
ibias32 vsup ibias32 20u
xlanes32 out32_p out32_n vlane 0 mlc_lanes

* 2.5 GHz
vgp25 gp25 0 pulse({vgl} {vgh} 0 {tedge} {tedge} {tp25/2-tedge} {tp25})
vgn25 gn25 0 pulse({vgh} {vgl} 0 {tedge} {tedge} {tp25/2-tedge} {tp25})
rcm25 vsup top25 {rcm}
rlp25 top25 in25_n {rdiv}
rln25 top25 in25_p {rdiv}
xsp25 in25_n gp25 src25 0 sg13_lv_nmos w=16u l=0.13u ng=4
xsn25 in25_p gn25 src25 0 sg13_lv_nmos w=16u l=0.13u ng=4
itail25 src25 0 {idiv}
cdp25 in25_p 0 {cdiv}
cdn25 in25_n 0 {cdiv}

xpeer25 in25_p in25_n peer25_p peer25_n ipeer25 vsup 0 mlc_driver
ipeer25 vsup ipeer25 20u
xlpeer25 peer25_p peer25_n vlane 0 mlc_lanes
cconv25p in25_p 0 10f
cconv25n in25_n 0 10f

xdut25 in25_p in25_n out25_p out25_n ibias25 dut25 0 mlc_driver
ibias25 vsup ibias25 20u
xlanes25 out25_p out25_n vlane 0 mlc_lanes

* balanced driver for the bias point and input capacitance
vacsup acsup 0 {vdd}
vacp acp 0 dc {vdd-0.3} ac 0.5
vacn acn 0 dc {vdd-0.3} ac 0.5 180
xac acp acn ac_p ac_n ibiasac acsup 0 mlc_driver
ibiasac vsup ibiasac 20u
xlac ac_p ac_n vlane 0 mlc_lanes

.control
* saturation margins (vds - vdsat) at the balanced point
op
let tail_pre_margin_mv = 1e3 * (@n.xac.xmtpre.nsg13_lv_nmos[vds] - @n.xac.xmtpre.nsg13_lv_nmos[vdss])
let tail_out_margin_mv = 1e3 * (@n.xac.xmtout.nsg13_lv_nmos[vds] - @n.xac.xmtout.nsg13_lv_nmos[vdss])
let pair_pre_margin_mv = 1e3 * (@n.xac.xmprep.nsg13_lv_nmos[vds] - @n.xac.xmprep.nsg13_lv_nmos[vdss])
let pair_out_margin_mv = 1e3 * (@n.xac.xmoutp.nsg13_lv_nmos[vds] - @n.xac.xmoutp.nsg13_lv_nmos[vdss])
let idd_balanced_ma = -1e3 * i(vacsup)
echo tail_pre_margin_mv = $&tail_pre_margin_mv
echo tail_out_margin_mv = $&tail_out_margin_mv
echo pair_pre_margin_mv = $&pair_pre_margin_mv
echo pair_out_margin_mv = $&pair_out_margin_mv
echo idd_balanced_ma = $&idd_balanced_ma

* input capacitance a side, differential drive, Miller included
ac lin 1 3.2g 3.2g
let cin_ff = 1e15 * imag(-i(vacp)) / (2*pi*real(frequency)*0.5)
echo cin_ff = $&cin_ff

tran 1p 4n 0 1p
let vin32 = v(in32_p) - v(in32_n)
let vout32 = v(out32_p) - v(out32_n)
let vfar32 = v(xlanes32.far_p) - v(xlanes32.far_n)
let idut32 = -i(vdut32)
let vin25 = v(in25_p) - v(in25_n)
let vout25 = v(out25_p) - v(out25_n)
let vfar25 = v(xlanes25.far_p) - v(xlanes25.far_n)
let idut25 = -i(vdut25)

* 3.2 GHz: six periods from 2 ns
meas tran inhi32 max vin32 from=2n to=3.875n
meas tran inlo32 min vin32 from=2n to=3.875n
meas tran outhi32 max vout32 from=2n to=3.875n
meas tran outlo32 min vout32 from=2n to=3.875n
meas tran hi32 max vfar32 from=2n to=3.875n
meas tran lo32 min vfar32 from=2n to=3.875n
let l20 = lo32 + 0.2*(hi32-lo32)
let l80 = lo32 + 0.8*(hi32-lo32)
meas tran rise20_32 when vfar32=$&l20 rise=1 from=2n
meas tran rise80_32 when vfar32=$&l80 rise=1 from=$&rise20_32
meas tran fall80_32 when vfar32=$&l80 fall=1 from=2n
meas tran fall20_32 when vfar32=$&l20 fall=1 from=$&fall80_32
meas tran inrise32 when vin32=0 rise=1 from=2n
meas tran farrise32 when vfar32=0 rise=1 from=$&inrise32
meas tran farfall32 when vfar32=0 fall=1 from=$&farrise32
meas tran farnext32 when vfar32=0 rise=1 from=$&farfall32
meas tran infall32 when vin32=0 fall=1 from=2n
meas tran farfalld32 when vfar32=0 fall=1 from=$&infall32
meas tran iavg32 avg idut32 from=2n to=3.875n
let in_amp32_mv = 1e3*(inhi32-inlo32)/2
let out_amp32_mv = 1e3*(outhi32-outlo32)/2
let far_amp32_mv = 1e3*(hi32-lo32)/2
let far_pp32_mv = 1e3*(hi32-lo32)
let rise32_ps = 1e12*(rise80_32-rise20_32)
let fall32_ps = 1e12*(fall20_32-fall80_32)
let duty32_pct = 100*(farfall32-farrise32)/(farnext32-farrise32)
let delay32_ps = 1e12*((farrise32-inrise32)+(farfalld32-infall32))/2
let idd32_ma = 1e3*iavg32
echo in_amp32_mv = $&in_amp32_mv
echo out_amp32_mv = $&out_amp32_mv
echo far_amp32_mv = $&far_amp32_mv
echo far_pp32_mv = $&far_pp32_mv
echo rise32_ps = $&rise32_ps
echo fall32_ps = $&fall32_ps
echo duty32_pct = $&duty32_pct
echo delay32_ps = $&delay32_ps
echo idd32_ma = $&idd32_ma

* 2.5 GHz: four periods from 2 ns
meas tran inhi25 max vin25 from=2n to=3.6n
meas tran inlo25 min vin25 from=2n to=3.6n
meas tran outhi25 max vout25 from=2n to=3.6n
meas tran outlo25 min vout25 from=2n to=3.6n
meas tran hi25 max vfar25 from=2n to=3.6n
meas tran lo25 min vfar25 from=2n to=3.6n
let l20 = lo25 + 0.2*(hi25-lo25)
let l80 = lo25 + 0.8*(hi25-lo25)
meas tran rise20_25 when vfar25=$&l20 rise=1 from=2n
meas tran rise80_25 when vfar25=$&l80 rise=1 from=$&rise20_25
meas tran fall80_25 when vfar25=$&l80 fall=1 from=2n
meas tran fall20_25 when vfar25=$&l20 fall=1 from=$&fall80_25
meas tran inrise25 when vin25=0 rise=1 from=2n
meas tran farrise25 when vfar25=0 rise=1 from=$&inrise25
meas tran farfall25 when vfar25=0 fall=1 from=$&farrise25
meas tran farnext25 when vfar25=0 rise=1 from=$&farfall25
meas tran infall25 when vin25=0 fall=1 from=2n
meas tran farfalld25 when vfar25=0 fall=1 from=$&infall25
meas tran iavg25 avg idut25 from=2n to=3.6n
let in_amp25_mv = 1e3*(inhi25-inlo25)/2
let out_amp25_mv = 1e3*(outhi25-outlo25)/2
let far_amp25_mv = 1e3*(hi25-lo25)/2
let far_pp25_mv = 1e3*(hi25-lo25)
let rise25_ps = 1e12*(rise80_25-rise20_25)
let fall25_ps = 1e12*(fall20_25-fall80_25)
let duty25_pct = 100*(farfall25-farrise25)/(farnext25-farrise25)
let delay25_ps = 1e12*((farrise25-inrise25)+(farfalld25-infall25))/2
let idd25_ma = 1e3*iavg25
echo in_amp25_mv = $&in_amp25_mv
echo out_amp25_mv = $&out_amp25_mv
echo far_amp25_mv = $&far_amp25_mv
echo far_pp25_mv = $&far_pp25_mv
echo rise25_ps = $&rise25_ps
echo fall25_ps = $&fall25_ps
echo duty25_pct = $&duty25_pct
echo delay25_ps = $&delay25_ps
echo idd25_ma = $&idd25_ma
.endc
.end
