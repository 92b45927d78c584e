hasp start from the operating point, pumps idle
.include spice/hasp.spice
.options method=trap bypass=0

* choose the band nearest 800 MHz at vint = vmid
* The corner is known here only by its supply: on the drawn ring, band 12 at 1.71 V (slow), 7 at
* 1.89 V (fast), else 9.
.param band = {vdd < 1.75 ? 12 : (vdd > 1.85 ? 7 : 9)}
.param b0 = {band - 2*floor(band/2)}
.param b1 = {floor(band/2) - 2*floor(band/4)}
.param b2 = {floor(band/4) - 2*floor(band/8)}
.param b3 = {floor(band/8)}

* power the deck
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* hold fs low through its source impedance
vfs fs_source 0 0
rfs fs_source fs 50

* set static codes, pumps and detector off
vb0 band0 0 {vdd*b0}
vb1 band1 0 {vdd*b1}
vb2 band2 0 {vdd*b2}
vb3 band3 0 {vdd*b3}
vrun run 0 {vdd}

xhasp vdda vddd 0 fs band0 band1 band2 band3 0 vddd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 run
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_ref fb wide ref_lost clk_pre hasp

* load the clock outputs
cload0 ck0 0 50f
cload1 ck1 0 50f
cload2 ck2 0 50f
cload3 ck3 0 50f
cload4 ck4 0 50f
cload5 ck5 0 50f
cload6 ck6 0 50f
cload7 ck7 0 50f

* start vint at vmid and the ring from a snapshot of its fundamental mode
* Nothing in the bias block is set here, so its state is ngspice's operating point.
.ic v(xhasp.vint)={vdd/2}
.ic v(xhasp.ph0)={vdd} v(xhasp.ph1)={vdd*0.8536} v(xhasp.ph2)={vdd/2} v(xhasp.ph3)={vdd*0.1464}
.ic v(xhasp.ph4)=0 v(xhasp.ph5)={vdd*0.1464} v(xhasp.ph6)={vdd/2} v(xhasp.ph7)={vdd*0.8536}

.save v(vdda) v(band0) v(band1) v(band2) v(band3) v(xhasp.ph0) v(xhasp.ph4)

.control
set num_threads=1

* run 100 ns at about 100 steps a cycle of 800 MHz
tran 12.5p 100n 0 12.5p

* time 16 cycles from 20 ns and 32 cycles from 50 ns
* The ring's phase settles to within 0.05 ps by 25 ns, and from 50 ns the 32-cycle frequency lies
* within 0.5 kHz of the one from 150 ns at every corner. 32 cycles fit before the stop down to 640 MHz.
let t_early = -1
let t_early_end = -1
let t_late = -1
let t_late_end = -1
meas tran t_early when v(xhasp.ph0)=v(xhasp.ph4) rise=1 td=20n
meas tran t_early_end when v(xhasp.ph0)=v(xhasp.ph4) rise=17 td=20n
meas tran t_late when v(xhasp.ph0)=v(xhasp.ph4) rise=1 td=50n
meas tran t_late_end when v(xhasp.ph0)=v(xhasp.ph4) rise=33 td=50n
if t_early < 20e-9 | t_early_end <= t_early | t_late < 50e-9 | t_late_end <= t_late
  echo "startpoint: ring edges missing"
  quit 1
end

* compare the early frequency with the settled one
let early_mhz = 16/(t_early_end - t_early)/1e6
let settled_mhz = 32/(t_late_end - t_late)/1e6
let shift_pct = 100*(early_mhz/settled_mhz - 1)
let error_pct = abs(shift_pct)
let vdd_v = v(vdda)[0]
let band = v(band0)[0]/vdd_v + 2*v(band1)[0]/vdd_v + 4*v(band2)[0]/vdd_v + 8*v(band3)[0]/vdd_v
print band
print early_mhz settled_mhz shift_pct error_pct
.endc
.end
