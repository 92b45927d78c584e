hasp_outbuf bench: one phase at 800 MHz into 50 fF, tap into the sampler input
.options method=trap bypass=0
.csparam vsup={vdd}

* supplies
vddd vddd 0 {vdd}
vss vss 0 0

* ring phase, 200 ps edges (10 to 90) through 50 ohm
vph phs 0 pulse(0 {vdd} 0.1n 250p 250p 375p 1.25n)
rph phs in 50

xbuf vddd vss in out tap hasp_outbuf
cload out 0 50f

* tap load: one sampler input device and the 4 fF route to it
xpair pd tap ps vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpd pd 0 1.2
vps ps 0 0.3
cwire tap 0 4f

.control
set num_threads=1
tran 1p 12.6n 0 1p
let vh = vsup/2
let vlo = 0.1*vsup
let vhi = 0.9*vsup

* delays from the input midpoint
meas tran tpr trig v(in) val=$&vh rise=6 targ v(out) val=$&vh rise=6
meas tran tpf trig v(in) val=$&vh fall=6 targ v(out) val=$&vh fall=6
meas tran trise trig v(out) val=$&vlo rise=6 targ v(out) val=$&vhi rise=6
meas tran tfall trig v(out) val=$&vhi fall=6 targ v(out) val=$&vlo fall=6
meas tran tinr trig v(in) val=$&vlo rise=6 targ v(in) val=$&vhi rise=6

* tap delays, in phase with the input
meas tran ttr trig v(in) val=$&vh rise=6 targ v(tap) val=$&vh rise=6
meas tran ttf trig v(in) val=$&vh fall=6 targ v(tap) val=$&vh fall=6
meas tran ttrise trig v(tap) val=$&vlo rise=6 targ v(tap) val=$&vhi rise=6
meas tran ttfall trig v(tap) val=$&vhi fall=6 targ v(tap) val=$&vlo fall=6

* power over eight periods
meas tran iavg avg i(vddd) from=2.6n to=12.6n
let pwr_uw = -iavg*vsup*1e6
let tpr_ps = tpr*1e12
let tpf_ps = tpf*1e12
let trise_ps = trise*1e12
let tfall_ps = tfall*1e12
let tin_ps = tinr*1e12
let skew_ps = tpr_ps - tpf_ps
let tap_rise_ps = ttr*1e12
let tap_fall_ps = ttf*1e12
let tap_edge_rise_ps = ttrise*1e12
let tap_edge_fall_ps = ttfall*1e12
echo "outbuf: input edge $&tin_ps ps"
echo "outbuf: output edge 10-90 rise $&trise_ps ps fall $&tfall_ps ps"
echo "outbuf: tap edge 10-90 rise $&tap_edge_rise_ps ps fall $&tap_edge_fall_ps ps"
echo delay_rise_ps = $&tpr_ps
echo delay_fall_ps = $&tpf_ps
echo delay_skew_ps = $&skew_ps
echo tap_delay_rise_ps = $&tap_rise_ps
echo tap_delay_fall_ps = $&tap_fall_ps
echo power_uw = $&pwr_uw
.endc
.end
