hasp_outbuf bench: one phase at 800 MHz into 50 fF
.options method=trap
.csparam vsup={vdd}

* supplies
vddd vddd 0 {vdd}
vss vss 0 0

* ring phase, 200 ps edges (10 to 90) through 50 ohm
vph phs 0 pulse(0 {vdd} 0.1n 250p 250p 375p 1.25n)
rph phs in 50

xbuf vddd vss in out hasp_outbuf
cload out 0 50f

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

* power over eight periods
meas tran iavg avg i(vddd) from=2.6n to=12.6n
let pwr_uw = -iavg*vsup*1e6
let tpr_ps = tpr*1e12
let tpf_ps = tpf*1e12
let trise_ps = trise*1e12
let tfall_ps = tfall*1e12
let tin_ps = tinr*1e12
let skew_ps = tpr_ps - tpf_ps
echo "outbuf: input edge $&tin_ps ps"
echo "outbuf: delay rise $&tpr_ps ps fall $&tpf_ps ps (difference $&skew_ps ps)"
echo "outbuf: output edge 10-90 rise $&trise_ps ps fall $&tfall_ps ps"
echo "outbuf: power $&pwr_uw uW at 800 MHz into 50 fF"
.endc
.end
