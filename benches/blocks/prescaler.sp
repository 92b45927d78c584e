hasp_prescaler bench: divide ratio with cal = 1, hold and current with cal = 0
.options method=trap bypass=0
.csparam vsup={vdd}
.csparam ftop={ftop}
.param fin=800e6 calv=1 ftop=2.0e9
.param tper={1/fin} tedge={tper/5}

* supplies, the buffer on its own source
vddd vddd 0 {vdd}
vbuf vbuf 0 {vdd}
vss vss 0 0

* ring phase 2, edges a fifth of a period, through 50 ohm into its output buffer
vp2 p2 0 pulse(0 {vdd} {2*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
rp2 p2 ph2 50
xbuf vbuf vss ph2 ck2 tap2 hasp_outbuf
cck2 ck2 0 50f
cw2 tap2 0 4f

* static calibration enable
vcal calsrc 0 {calv*vdd}
rcal calsrc cal 50

xpre vddd vss tap2 cal clk_pre hasp_prescaler

* next stage: a logic flip-flop clock pin and its wire
cload clk_pre 0 10f

.control
set num_threads=1
let vh = vsup/2

* divide 800 MHz with cal = 1
echo "prescaler: cal = 1, 800 MHz"
tran 2p 110n 0 2p
meas tran t1 when v(clk_pre)=$&vh rise=2
meas tran t2 when v(clk_pre)=$&vh rise=5
let ratio_800 = 800e6*(t2 - t1)/3
meas tran ion avg i(vddd) from=20n to=100n
let ion_ua = -ion*1e6
meas tran vsw min v(xpre.vsw) from=20n to=100n
echo "prescaler: switched rail at least $&vsw V"
echo ratio_800 = $&ratio_800
echo current_on_ua = $&ion_ua
meas tran irms_on rms i(vp2) from=20n to=100n
set irms_on = "$&irms_on"

* divide 1200 MHz with cal = 1
echo "prescaler: cal = 1, 1200 MHz"
alterparam fin = 1200e6
reset
tran 1p 80n 0 1p
meas tran t1 when v(clk_pre)=$&vh rise=2
meas tran t2 when v(clk_pre)=$&vh rise=5
let ratio_1200 = 1200e6*(t2 - t1)/3
echo ratio_1200 = $&ratio_1200

* divide the top of band 15 with cal = 1
set ftop_hz = "$&ftop"
echo "prescaler: cal = 1, $ftop_hz Hz"
alterparam fin = $ftop_hz
reset
tran 1p 50n 0 1p
meas tran t1 when v(clk_pre)=$&vh rise=2
meas tran t2 when v(clk_pre)=$&vh rise=5
let ratio_top = $ftop_hz*(t2 - t1)/3
echo ratio_top = $&ratio_top

* standby with cal = 0 at 800 MHz
echo "prescaler: cal = 0, 800 MHz"
alterparam fin = 800e6
alterparam calv = 0
reset
tran 2p 60n 0 2p
meas tran vmax max v(clk_pre) from=10n to=60n
meas tran ioff avg i(vddd) from=20n to=60n
let vmax_mv = vmax*1e3
let ioff_ua = -ioff*1e6
echo clk_pre_off_mv = $&vmax_mv
echo current_off_ua = $&ioff_ua
meas tran irms_off rms i(vp2) from=20n to=60n
let change_pct = (irms_off/$irms_on - 1)*100
echo tap_load_change_pct = $&change_pct
.endc
.end
