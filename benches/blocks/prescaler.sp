hasp_prescaler bench: divide ratio with cal = 1, hold and current with cal = 0
.options method=trap
.csparam vsup={vdd}
.param fin=800e6 calv=1
.param tper={1/fin} tedge=250p

* supplies
vddd vddd 0 {vdd}
vss vss 0 0

* ring phases with 200 ps edges (10 to 90) through 50 ohm, ph(k) k/8 of a period late
vp0 p0 0 pulse(0 {vdd} {0*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
vp1 p1 0 pulse(0 {vdd} {1*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
vp2 p2 0 pulse(0 {vdd} {2*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
vp3 p3 0 pulse(0 {vdd} {3*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
vp4 p4 0 pulse(0 {vdd} {4*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
vp5 p5 0 pulse(0 {vdd} {5*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
vp6 p6 0 pulse(0 {vdd} {6*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
vp7 p7 0 pulse(0 {vdd} {7*tper/8} {tedge} {tedge} {tper/2-tedge} {tper})
rp0 p0 ph0 50
rp1 p1 ph1 50
rp2 p2 ph2 50
rp3 p3 ph3 50
rp4 p4 ph4 50
rp5 p5 ph5 50
rp6 p6 ph6 50
rp7 p7 ph7 50

* static calibration enable
vcal calsrc 0 {calv*vdd}
rcal calsrc cal 50

xpre vddd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cal clk_pre hasp_prescaler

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
let f_mhz = 3/(t2 - t1)/1e6
let ratio = 800/f_mhz
meas tran ion avg i(vddd) from=20n to=100n
let ion_ua = -ion*1e6
meas tran vsw min v(xpre.vsw) from=20n to=100n
echo "prescaler: clk_pre $&f_mhz MHz (ratio $&ratio), vddd current $&ion_ua uA, switched rail at least $&vsw V"

* gate load that each phase presents, from the rms current of its source
meas tran irms2 rms i(vp2) from=20n to=100n
set irms2_on = "$&irms2"
let k = 0
while k le 7
  meas tran irms rms i(vp$&k) from=20n to=100n
  let load_pct = (irms/irms2 - 1)*100
  echo "prescaler: ph$&k load $&load_pct % against ph2"
  let k = k + 1
end

* divide 1200 MHz with cal = 1
echo "prescaler: cal = 1, 1200 MHz"
alterparam fin = 1200e6
reset
tran 2p 80n 0 2p
meas tran t1 when v(clk_pre)=$&vh rise=2
meas tran t2 when v(clk_pre)=$&vh rise=5
let f_mhz = 3/(t2 - t1)/1e6
let ratio = 1200/f_mhz
echo "prescaler: clk_pre $&f_mhz MHz (ratio $&ratio)"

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
echo "prescaler: clk_pre at most $&vmax_mv mV, vddd current $&ioff_ua uA"
meas tran irms2 rms i(vp2) from=20n to=60n
let change_pct = (irms2/$irms2_on - 1)*100
echo "prescaler: ph2 load with cal = 0 differs by $&change_pct % from cal = 1"
.endc
.end
