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

* bias the pumps and hold ib_ring at a diode voltage
Xbias vdda 0 ib_ring ib_pp ib_pi vmid vpref hasp_bias
Vring ib_ring 0 0.6

* run both pumps with static controls
Vgp0 gp0 0 {vdd*gp_code}
Vgi0 gi0 0 {vdd*gi_code}
Xpp vdda 0 up upb dn dnb gp0 0 0 vddd ref_lost ib_pp vprop vpref hasp_pump_p
Xpi vdda 0 up upb dn dnb gi0 0 0 0 0 0 0 vdda ref_lost ib_pi vmid vint hasp_pump_i

* hold the outputs at vdd/2 through ammeters
Vhold hold 0 {vdd/2}
Vprop_amm hold vprop 0
Vint_amm hold vint 0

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
    let t_mid = $t4 - 34e-9
    let t_idle = $t4 - 50e-9
  else
    echo refloss: case down with fb 12 ns early and fs stopped 8 ns before the ref edge
    let np = $edge4
    let fb_start = $t4 - 80e-9 - 12e-9 - 75e-12
    let t_mid = $t4 - 46e-9
    let t_idle = $t4 - 30e-9
  end
  let t_end = $t4 + 520e-9
  set t_mid = $&t_mid
  set t_idle = $&t_idle
  let en_start = $t4 - 100e-9
  alter @vfs[pulse] = [ 0 $vhi 2n 150p 150p 3.85n 8n $&np ]
  alter @vpd[pulse] = [ 0 $vhi $&en_start 150p 150p 1 2 1 ]
  * the last fb pulse of the down case falls after fs stops, which a rising-edge detector never sees
  alter @vfb[pulse] = [ 0 $vhi $&fb_start 150p 150p 15.85n 40n 3 ]
  tran 200p $&t_end 0 200p
  let half = v(vddd)[0]/2

  * measure pump currents on and idle
  let prop_on = 1
  let int_on = 1
  let prop_idle = 1
  let int_idle = 1
  let t_fs = -1
  let i_from = $t_mid - 3e-9
  let i_to = $t_mid + 3e-9
  let idle_from = $t_idle - 3e-9
  let idle_to = $t_idle + 3e-9
  meas tran prop_on avg i(vprop_amm) from=$&i_from to=$&i_to
  meas tran int_on avg i(vint_amm) from=$&i_from to=$&i_to
  meas tran prop_idle avg i(vprop_amm) from=$&idle_from to=$&idle_to
  meas tran int_idle avg i(vint_amm) from=$&idle_from to=$&idle_to
  meas tran t_fs when v(fs)=$&half fall=last
  let prop_step = abs(prop_on - prop_idle)
  let int_step = abs(int_on - int_idle)
  echo refloss: pump_p step $&prop_step A and pump_i step $&int_step A

  * find when both pumps are within 1 % of idle and ref_lost is high
  let pumps_off = (abs(i(vprop_amm) - prop_idle) lt 0.01*prop_step) & (abs(i(vint_amm) - int_idle) lt 0.01*int_step)
  let bad = 1 - (pumps_off & (v(ref_lost) gt half))
  let last = length(bad) - 1
  let bad_end = bad[last]
  let prop_left = i(vprop_amm)[last] - prop_idle
  let int_left = i(vint_amm)[last] - int_idle
  echo refloss: left at the end pump_p $&prop_left A and pump_i $&int_left A
  let t_done = -1
  meas tran t_done when bad=0.5 fall=last
  let measured = abs(prop_on) lt 0.1 & abs(int_on) lt 0.1 & abs(prop_idle) lt 0.1 & abs(int_idle) lt 0.1
  if measured & prop_step > 0 & int_step > 0 & t_fs > 0 & t_done > t_fs & bad_end < 0.5
    let periods = (t_done - t_fs)/40e-9
    if $case = 0
      echo up_periods = $&periods
    else
      echo dn_periods = $&periods
    end
  else
    echo refloss: pumps or ref_lost not settled, no figure
  end
end
.endc
.end
