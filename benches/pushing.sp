hasp supply pushing of bias, ring and idle pumps
.options method=trap bypass=0

* choose the band nearest 800 MHz at vint = vmid
* The corner is known here only by its supply: band 10 at 1.71 V (slow), 6 at 1.89 V (fast), else 8.
.param band = {vdd < 1.75 ? 10 : (vdd > 1.85 ? 6 : 8)}
.param b0 = {band - 2*floor(band/2)}
.param b1 = {floor(band/2) - 2*floor(band/4)}
.param b2 = {floor(band/4) - 2*floor(band/8)}
.param b3 = {floor(band/8)}

* power both supplies from one step source
* The step is 0 in the reference run and a 10 mV ramp from 300 to 310 ns in the pushed run.
* A breakpoint before about 300 ns stops the run with too small a time step, so the step waits.
vstep step 0 pwl(0 0 300n 0 310n 0)
vdda vdda step {vdd}
vddd vddd step {vdd}
vss vss 0 0

* set static codes
vb0 band0 0 {vdd*b0}
vb1 band1 0 {vdd*b1}
vb2 band2 0 {vdd*b2}
vb3 band3 0 {vdd*b3}
vrun run 0 {vdd}

* preset vint to vmid, then release it
vpreset preset_source 0 pwl(0 {vdd} 20n {vdd} 20.15n 0)
rpreset preset_source preset 50

* bias, ring and both pumps, enabled and idle at x1
xbias vdda vss ib_ring ib_pp ib_pi vmid vpref hasp_bias
xring vdda vss band0 band1 band2 band3 vint vmid vprop vpref run ib_ring
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 hasp_ring
xpump_p vdda vss vss vddd vss vddd vss vss vss vddd vss ib_pp vprop vpref hasp_pump_p
xpump_i vdda vss vss vddd vss vddd vss vss vss vss vss vss preset vddd vss ib_pi vmid vint
+ hasp_pump_i

* load every phase as the drift bench does: buffer input, sampler input, prescaler input and wire
.subckt phase_load ph vload vss
xbn bo ph vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbp bo ph vload vload sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cbo bo vss 50f
xsa sd ph tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsd sd vss 1.2
vtail tail vss 0.3
xpn po ph vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp po ph vload vload sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cpo po vss 2f
cw ph vss 8f
.ends
xl0 ph0 vddd vss phase_load
xl1 ph1 vddd vss phase_load
xl2 ph2 vddd vss phase_load
xl3 ph3 vddd vss phase_load
xl4 ph4 vddd vss phase_load
xl5 ph5 vddd vss phase_load
xl6 ph6 vddd vss phase_load
xl7 ph7 vddd vss phase_load

* start the ring from a snapshot of its fundamental mode
.ic v(ph0)={vdd} v(ph1)={vdd*0.8536} v(ph2)={vdd/2} v(ph3)={vdd*0.1464}
.ic v(ph4)=0 v(ph5)={vdd*0.1464} v(ph6)={vdd/2} v(ph7)={vdd*0.8536}

.save v(ph0) v(ph4) v(vdda) v(vint) v(vmid) v(vprop) v(vpref) v(band0) v(band1) v(band2) v(band3)

.control
set num_threads=1
let early = vector(2)
let middle = vector(2)
let late = vector(2)
let supply = vector(2)
let hold = vector(2)
let rest = vector(2)

* run without and then with the step
foreach run 0 1
  if $run = 1
    alter @vstep[pwl] = [ 0 0 300n 0 310n 10m ]
  end
  tran 20p 1000n 0 20p

  * time 64 cycles before the step, then 64 cycles from 600 ns and from 900 ns
  let t_early = -1
  let t_early_end = -1
  let t_middle = -1
  let t_middle_end = -1
  let t_late = -1
  let t_late_end = -1
  meas tran t_early when v(ph0)=v(ph4) rise=1 td=200n
  meas tran t_early_end when v(ph0)=v(ph4) rise=65 td=200n
  meas tran t_middle when v(ph0)=v(ph4) rise=1 td=600n
  meas tran t_middle_end when v(ph0)=v(ph4) rise=65 td=600n
  meas tran t_late when v(ph0)=v(ph4) rise=1 td=900n
  meas tran t_late_end when v(ph0)=v(ph4) rise=65 td=900n
  if t_early < 200e-9 | t_early_end > 300e-9 | t_early_end <= t_early
    echo "pushing: ring edges missing before the step in run $run"
    quit 1
  end
  if t_middle < 600e-9 | t_middle_end <= t_middle | t_late < 900e-9 | t_late_end <= t_late
    echo "pushing: ring edges missing after the step in run $run"
    quit 1
  end
  let early[$run] = 64/(t_early_end - t_early)
  let middle[$run] = 64/(t_middle_end - t_middle)
  let late[$run] = 64/(t_late_end - t_late)

  * read the supply and the held inputs over the late window
  let v_supply = -1
  let v_hold = -1
  let v_rest = -1
  meas tran v_supply avg v(vdda) from=900n to=980n
  let hold_now = v(vint) - v(vmid)
  let rest_now = v(vprop) - v(vpref)
  meas tran v_hold avg hold_now from=900n to=980n
  meas tran v_rest avg rest_now from=900n to=980n
  if v_supply < 1 | abs(v_hold) > 0.5 | abs(v_rest) > 0.5
    echo "pushing: supply or held inputs not measured in run $run"
    quit 1
  end
  let supply[$run] = v_supply
  let hold[$run] = v_hold
  let rest[$run] = v_rest
end

* check that the runs agree before the step
let vdd_v = v(vdda)[0]
let band = v(band0)[0]/vdd_v + 2*v(band1)[0]/vdd_v + 4*v(band2)[0]/vdd_v + 8*v(band3)[0]/vdd_v
if abs(early[1]/early[0] - 1) > 1e-6
  echo "pushing: runs differ before the step"
  quit 1
end
let step_mv = 1e3*(supply[1] - supply[0])
if abs(step_mv - 10) > 0.5
  echo "pushing: supply step not 10 mV"
  quit 1
end

* report the frequency change per volt
let f_mhz = late[0]/1e6
let pushed_mhz = late[1]/1e6
let pushing_mhz_per_v = (late[1] - late[0])/(supply[1] - supply[0])/1e6
let middle_mhz_per_v = (middle[1] - middle[0])/(supply[1] - supply[0])/1e6
let hold_mv = 1e3*hold[0]
let pushed_hold_mv = 1e3*hold[1]
let rest_mv = 1e3*rest[0]
let pushed_rest_mv = 1e3*rest[1]
print band f_mhz pushed_mhz step_mv
print hold_mv pushed_hold_mv rest_mv pushed_rest_mv
print middle_mhz_per_v pushing_mhz_per_v
.endc
.end
