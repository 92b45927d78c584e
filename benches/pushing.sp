hasp supply pushing of bias, ring and idle pumps
.options method=trap bypass=0

* choose the band nearest 800 MHz at vint = vmid
* The corner is known here only by its supply: band 12 at 1.71 V (slow), 7 at 1.89 V (fast), else 9.
.param band = {vdd < 1.75 ? 12 : (vdd > 1.85 ? 7 : 9)}
.param b0 = {band - 2*floor(band/2)}
.param b1 = {floor(band/2) - 2*floor(band/4)}
.param b2 = {floor(band/4) - 2*floor(band/8)}
.param b3 = {floor(band/8)}

* power both supplies from one step source
* The step is a 10 mV ramp from 235 to 245 ns, once the reference window has ended.
vstep step 0 pwl(0 0 235n 0 245n 10m)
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
vpreset preset_source 0 pwl(0 {vdd} 5n {vdd} 5.15n 0)
rpreset preset_source preset 50

* bias, ring and both pumps, enabled and idle at x1
xbias vdda vss ib_ring ib_pp ib_pi vmid vpref ib_cal hasp_bias
xring vdda vss band0 band1 band2 band3 vint vmid vprop vpref run ib_ring
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 hasp_ring
xpump_p vdda vss vss vddd vss vddd vss vss vss vddd vss ib_pp vprop vpref hasp_pump_p
xpump_i vdda vss vss vddd vss vddd vss vss vss vss vss vss preset vddd vss ib_pi vmid vint
+ band0 band1 band2 band3 ib_cal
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

* start the operating point's search with vmid and vpref at half the supply
* The kit's xhigh_po body resistance falls with the voltage across it and turns negative above
* about 77 V on the 9.5 um divider resistors, so gmin stepping can also settle on a root with
* vmid at hundreds of volts.
.nodeset v(vmid)={vdd/2} v(vpref)={vdd/2}

* start the ring from a snapshot of its fundamental mode
.ic v(ph0)={vdd} v(ph1)={vdd*0.8536} v(ph2)={vdd/2} v(ph3)={vdd*0.1464}
.ic v(ph4)=0 v(ph5)={vdd*0.1464} v(ph6)={vdd/2} v(ph7)={vdd*0.8536}

.save v(ph0) v(ph4) v(vdda) v(vint) v(vmid) v(vprop) v(vpref) v(band0) v(band1) v(band2) v(band3)

.control
set num_threads=1

* run through the reference window, the step and the settle
* A 29 ps step gives 50 steps a cycle of the 666 to 686 MHz ring.
tran 29p 710n 0 29p

* time the reference, middle and pushed windows
* The preset switch's gate edge pulls vmid down by about 0.2 mV, which its divider takes back
* with a time constant of 55 to 72 ns, so the reference window starts at 170 ns.
* The bias core settles from the step with a time constant of about 150 ns. The pushed window
* starts 400 ns after the ramp, within about 1 MHz/V of a window 600 ns after it, and the
* middle window shows the settling at 200 ns.
let starts = vector(3)
let starts[0] = 170e-9
let starts[1] = 445e-9
let starts[2] = 645e-9
let ends = vector(3)
let ends[0] = 235e-9
let ends[1] = 645e-9
let ends[2] = 710e-9
let freq_hz = vector(3)
let supply = vector(3)
let hold = vector(3)
let rest = vector(3)
let hold_now = v(vint) - v(vmid)
let rest_now = v(vprop) - v(vpref)
foreach window 0 1 2
  let window_start = starts[$window]
  let window_end = ends[$window]

  * average eight overlapping 32-cycle counts
  * A crossing interpolated between time steps is off by up to 0.13 ps, which moves one
  * 32-cycle count by up to 4 kHz. The mean of eight counts stays within about 1 kHz.
  let first_sum = 0
  let last_sum = 0
  foreach rank 1 2 3 4 5 6 7 8
    let t_edge = -1
    meas tran t_edge when v(ph0)=v(ph4) rise=$rank td=$&window_start
    if t_edge < window_start
      echo "pushing: ring edges missing in window $window"
      quit 1
    end
    let first_sum = first_sum + t_edge
    if $rank = 1
      let t_first = t_edge
    end
  end
  foreach rank 33 34 35 36 37 38 39 40
    let t_edge = -1
    meas tran t_edge when v(ph0)=v(ph4) rise=$rank td=$&window_start
    if t_edge < window_start
      echo "pushing: ring edges missing in window $window"
      quit 1
    end
    if t_edge > window_end
      echo "pushing: window $window runs past $&window_end s"
      quit 1
    end
    let last_sum = last_sum + t_edge
    if $rank = 40
      let t_last = t_edge
    end
  end
  let freq_hz[$window] = 32*8/(last_sum - first_sum)

  * read the supply and the held inputs over the window
  let v_supply = -1
  let v_hold = -1
  let v_rest = -1
  meas tran v_supply avg v(vdda) from=$&t_first to=$&t_last
  meas tran v_hold avg hold_now from=$&t_first to=$&t_last
  meas tran v_rest avg rest_now from=$&t_first to=$&t_last
  if v_supply < 1 | abs(v_hold) > 0.5 | abs(v_rest) > 0.5
    echo "pushing: supply or held inputs not measured in window $window"
    quit 1
  end
  let supply[$window] = v_supply
  let hold[$window] = v_hold
  let rest[$window] = v_rest
end

* check the supply step
let vdd_v = v(vdda)[0]
let band = v(band0)[0]/vdd_v + 2*v(band1)[0]/vdd_v + 4*v(band2)[0]/vdd_v + 8*v(band3)[0]/vdd_v
let step_mv = 1e3*(supply[2] - supply[0])
if abs(step_mv - 10) > 0.5
  echo "pushing: supply step not 10 mV"
  quit 1
end

* report the frequency change per volt
let f_mhz = freq_hz[0]/1e6
let pushed_mhz = freq_hz[2]/1e6
let pushing_mhz_per_v = (freq_hz[2] - freq_hz[0])/(supply[2] - supply[0])/1e6
let middle_mhz_per_v = (freq_hz[1] - freq_hz[0])/(supply[1] - supply[0])/1e6
let hold_mv = 1e3*hold[0]
let pushed_hold_mv = 1e3*hold[2]
let rest_mv = 1e3*rest[0]
let pushed_rest_mv = 1e3*rest[2]
print band f_mhz pushed_mhz step_mv
print hold_mv pushed_hold_mv rest_mv pushed_rest_mv
print middle_mhz_per_v pushing_mhz_per_v
.endc
.end
