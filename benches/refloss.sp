hasp reference loss bench
.options method=trap

* set the locked gears
.param gp_code=0 gi_code=0

* power the blocks
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* drive fs through 50 ohm, stopped low per case
Vfs fs_src 0 PULSE(0 {vdd} 2n 150p 150p 3.85n 8n 1000)
Rfs fs_src fs 50
Cfs fs 0 20f

* drive fb through 50 ohm, placed per case
Vfb fb_src 0 PULSE(0 {vdd} 1 150p 150p 15.85n 40n 1)
Rfb fb_src fb 50

* enable the detector between the first ref and fb edges
Vpd pd_src 0 PULSE(0 {vdd} 1 150p 150p 1 2 1)
Rpd pd_src pd_en 50

* divide fs and detect
Xdiv vddd 0 fs ref strobe_early strobe_late hasp_div5

* start the divider in state 000 so that every run has the same ref phase
.ic v(xdiv.f0_m)=0 v(xdiv.f1_m)=0 v(xdiv.f2_m)=0
.ic v(xdiv.f0_s)={vdd} v(xdiv.f1_s)={vdd} v(xdiv.f2_s)={vdd}
Xdet vddd 0 ref fb 0 pd_en strobe_early strobe_late up upb dn dnb wide ref_lost hasp_detector
Cwide wide 0 5f
Clost ref_lost 0 10f

* start the loss timer discharged, as in a loop that has had a reference
* The power-up state has ref_lost asserted until the first ref edge, which is
* not the state this bench is about.
.ic v(xdet.timer)=0

* bias the pumps and hold ib_ring at a diode voltage
Xbias vdda 0 ib_ring ib_pp ib_pi vmid vpref ib_cal hasp_bias
Vring ib_ring 0 0.6

* run both pumps with static controls
Vgp0 gp0 0 {vdd*gp_code}
Vgi0 gi0 0 {vdd*gi_code}
Xpp vdda 0 up upb dn dnb gp0 0 0 vddd ref_lost ib_pp vprop vpref hasp_pump_p
Xpi vdda 0 up upb dn dnb gi0 0 0 0 0 0 0 vdda ref_lost ib_pi vmid vint 0 0 0 0 ib_cal hasp_pump_i

* hold the outputs through ammeters
* vprop is held at vpref, so the 1 kohm filter resistor takes only 1 % of the
* pump current, which cancels in the 1 % off test. The 10 ohm resistors damp
* the trap ringing that a capacitor held by an ideal source keeps up forever.
Vprop_amm vpref prop_amm 0
Rprop prop_amm vprop 10
Vhold hold 0 {vdd/2}
Vint_amm hold int_amm 0
Rint int_amm vint 10

.tran 200p 100n 0 200p

.control
set num_threads=1

* find the ref phase with fb low
echo refloss: finding the reference phase
run
let half = v(vddd)[0]/2
let t_ref = -1
let t_ref2 = -1
meas tran t_ref when v(ref)=$&half rise=1 from=4n
meas tran t_ref2 when v(ref)=$&half rise=2 from=4n
if t_ref < 0 | t_ref2 < 0
  echo refloss: no reference edge
  quit 1
end
if abs(t_ref2 - t_ref - 40e-9) > 1e-9
  echo refloss: reference not yet periodic
  quit 1
end

* place ref edges 1 to 4 on fs falling edges first, first + 5, ...
* keep the numbers in shell variables, because every tran opens a new plot
let fall0 = 2e-9 + 150e-12 + 3.85e-9 + 75e-12
let first = floor((t_ref - fall0)/8e-9 + 0.5)
let edge4 = first + 15
let t4 = fall0 + edge4*8e-9
let vhi = v(vddd)[0]
set edge4 = $&edge4
set t4 = $&t4
set vhi = $&vhi

foreach case 0 1
  if $case = 0
    echo refloss: case up with fb 12 ns late and fs stopped on the ref edge
    let np = $edge4 + 1
    let fb_start = $t4 - 120e-9 + 12e-9 - 75e-12
    set held = up
    set other = dn
    let sign = -1
  else
    echo refloss: case down with fb 12 ns early and fs stopped 8 ns before the ref edge
    let np = $edge4
    let fb_start = $t4 - 80e-9 - 12e-9 - 75e-12
    set held = dn
    set other = up
    let sign = 1
  end
  set sign = $&sign
  let t_end = $t4 + 520e-9
  let en_start = $t4 - 100e-9
  alter @vfs[pulse] = [ 0 $vhi 2n 150p 150p 3.85n 8n $&np ]
  alter @vpd[pulse] = [ 0 $vhi $&en_start 150p 150p 1 2 1 ]
  * the last fb pulse of the down case falls after fs stops, which a rising-edge detector never sees
  alter @vfb[pulse] = [ 0 $vhi $&fb_start 150p 150p 15.85n 40n 3 ]
  tran 200p $&t_end 0 200p
  let half = v(vddd)[0]/2
  let ok = 1
  if v(ref_lost)[0] > half
    echo refloss: ref_lost set at the start, so the pumps start switched off
    let ok = 0
  end

  * find the last fs edge, the last ref edge and the trip
  let t_fs = -1
  let t_ref_last = -1
  let t_trip = -1
  meas tran t_fs when v(fs)=$&half fall=last
  meas tran t_ref_last when v(ref)=$&half rise=last
  if t_fs < 0 | t_ref_last < 0
    echo refloss: no last fs or ref edge
    let ok = 0
  end
  meas tran t_trip when v(ref_lost)=$&half rise=1 td=$&t_ref_last
  if t_trip <= t_ref_last
    echo refloss: ref_lost never rose after the last ref edge
    let ok = 0
  end

  * measure the on currents while the pump is held on before the trip
  * Two halves of the window must agree, so a slow tail cannot pass as the on value.
  let on_from = t_trip - 80e-9
  let on_mid = t_trip - 50e-9
  let on_to = t_trip - 20e-9
  let held_min = -1
  let other_max = 1e3
  let prop_a = 1e3
  let prop_b = 1e3
  let int_a = 1e3
  let int_b = 1e3
  if ok
    meas tran held_min min v($held) from=$&on_from to=$&on_to
    meas tran other_max max v($other) from=$&on_from to=$&on_to
    meas tran prop_a avg i(vprop_amm) from=$&on_from to=$&on_mid
    meas tran prop_b avg i(vprop_amm) from=$&on_mid to=$&on_to
    meas tran int_a avg i(vint_amm) from=$&on_from to=$&on_mid
    meas tran int_b avg i(vint_amm) from=$&on_mid to=$&on_to
  end
  if ok & (on_from < t_fs | held_min < half | other_max > half)
    echo refloss: $held not held alone through the on window
    let ok = 0
  end
  if ok & (abs(prop_a) > 1 | abs(prop_b) > 1 | abs(int_a) > 1 | abs(int_b) > 1)
    echo refloss: an on current was not measured
    let ok = 0
  end

  * Below 1 nA an on current is numerical noise, whose sign means nothing.
  if ok & (abs(prop_b) < 1e-9 | abs(int_b) < 1e-9)
    echo refloss: an on current is below 1 nA
    let ok = 0
  end
  let prop_on = prop_b
  let int_on = int_b
  if ok & ($sign*prop_on <= 0 | $sign*int_on <= 0)
    echo refloss: an on current has the wrong sign
    let ok = 0
  end
  if ok & (abs(prop_a - prop_b) > 0.01*abs(prop_b) | abs(int_a - int_b) > 0.01*abs(int_b))
    echo refloss: an on current is not steady
    let ok = 0
  end
  echo refloss: on currents pump_p $&prop_on A and pump_i $&int_on A
  echo refloss: ref_lost trips $&t_trip s, last fs edge $&t_fs s

  * find when both pumps stay below 1 % of on and ref_lost stays high
  let pumps_off = (abs(i(vprop_amm)) lt 0.01*abs(prop_on)) & (abs(i(vint_amm)) lt 0.01*abs(int_on))
  let bad = 1 - (pumps_off & (v(ref_lost) gt half))
  let last = length(bad) - 1
  let bad_end = bad[last]
  let prop_left = i(vprop_amm)[last]
  let int_left = i(vint_amm)[last]
  echo refloss: left at the end pump_p $&prop_left A and pump_i $&int_left A
  let t_done = -1
  if ok
    meas tran t_done when bad=0.5 fall=last
  end
  if ok & (bad_end > 0.5 | t_done < t_trip)
    echo refloss: pumps or ref_lost not settled by the end of the run
    let ok = 0
  end

  * report the figure
  if ok
    let periods = (t_done - t_fs)/40e-9
    if $case = 0
      echo up_periods = $&periods
    else
      echo dn_periods = $&periods
    end
  else
    echo refloss: no figure for this case
  end
end
.endc
.end
