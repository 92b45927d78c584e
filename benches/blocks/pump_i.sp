hasp_pump_i bench: up and down current window, gears, calibration leg, hold, a single pulse and a supply step
* Keep the tolerances tight, because a 10 uV step must resolve on 0.9 V.
.options method=trap reltol=1e-4 abstol=1e-14 vntol=1e-8 chgtol=1e-18
* Skip the direct attempt at each operating point and step gmin by 3 rather than 10.
* Every operating point here starts cold and converges only through gmin stepping,
* and the smaller steps take a quarter of the iterations.
.options noopiter gminfactor=3
.csparam vsup={vdd}

* set supplies and logic levels
vdda vdda 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* feed vmid through a divider of about 10 kohm with its decoupling
vmid_src vmid_div 0 {vdd/2}
rmid vmid_div vmid 10k
cmid vmid 0 10p

* wrap one pump with its 10 uA bias feed and 50 ohm logic drivers
.subckt pump_case vdda vint vmid up upb dn dnb gi0 gi1 gi2 cal cal_up cal_dn preset pi_en ref_lost
rup up d_up 50
rupb upb d_upb 50
rdn dn d_dn 50
rdnb dnb d_dnb 50
rg0 gi0 d_gi0 50
rg1 gi1 d_gi1 50
rg2 gi2 d_gi2 50
rcal cal d_cal 50
rcu cal_up d_cal_up 50
rcd cal_dn d_cal_dn 50
rpre preset d_preset 50
rpi pi_en d_pi_en 50
rrl ref_lost d_ref_lost 50
iib vdda ib 10u
* band 8, the middle of the bands the targets use, and the calibration reference at its typical 3.7 uA
iibc vdda ibc 3.7u
xpump vdda 0 d_up d_upb d_dn d_dnb d_gi0 d_gi1 d_gi2 d_cal d_cal_up d_cal_dn d_preset d_pi_en d_ref_lost ib vmid vint
+ 0 0 0 vdda ibc hasp_pump_i
.ends

* hold vint from the sweep source, one ammeter a pump
* The control section replaces the flat pwl with the gear ramp.
vsweep vs 0 dc 0.9 pwl(0 0.9 1 0.9)
vam_up vs vint_up 0
vam_dn vs vint_dn 0
vam_idle vs vint_idle 0

* drive gear code and controls, changed by alter
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vrl rl 0 0
vcal cal 0 0
vcu cal_up 0 0
vcd cal_dn 0 0
vpi pi_en 0 {vdd}

xup vdda vint_up vmid hi lo lo hi g0 g1 g2 lo lo lo lo hi rl pump_case
xdn vdda vint_dn vmid lo hi hi lo g0 g1 g2 lo lo lo lo hi rl pump_case
xidle vdda vint_idle vmid lo hi lo hi lo lo lo cal cal_up cal_dn lo pi_en lo pump_case

* leave vint floating for the pulse check at x1
vtup tup 0 pwl(0 0 99.925n 0 100.075n {vdd} 103.925n {vdd} 104.075n 0 549.925n 0 550.075n {vdd} 553.925n {vdd} 554.075n 0)
vtupb tupb 0 pwl(0 {vdd} 99.925n {vdd} 100.075n 0 103.925n 0 104.075n {vdd} 549.925n {vdd} 550.075n 0 553.925n 0 554.075n {vdd})
vtdn tdn 0 pwl(0 0 249.925n 0 250.075n {vdd} 253.925n {vdd} 254.075n 0)
vtdnb tdnb 0 pwl(0 {vdd} 249.925n {vdd} 250.075n 0 253.925n 0 254.075n {vdd})
vtpre tpre 0 pwl(0 {vdd} 19.925n {vdd} 20.075n 0)
vtpi tpi 0 pwl(0 {vdd} 399.925n {vdd} 400.075n 0)
xtr vdda vint_tr vmid tup tupb tdn tdnb lo lo lo lo lo lo tpre tpi lo pump_case

* step the supply of an idle pump by 10 mV, vmid from a divider of that supply
vpush vdda_push 0 pwl(0 {vdd} 450n {vdd} 460n {vdd + 0.01})
rpush_top vdda_push vmid_push 20k
rpush_bottom vmid_push 0 20k
cpush vmid_push 0 1p
xpush vdda_push vint_push vmid_push lo hi lo hi lo lo lo lo lo lo tpre hi lo pump_case

.control
set num_threads=1
set noinit

* Create the results in the constant plot, so they outlast each analysis.
let vm = 0
let x1_up_ua = 0
let x1_dn_ua = 0
let x128_up_ua = 0
let x128_dn_ua = 0
let x1_up = 0
let cal_up_ua = 0
let cal_dn_ua = 0
let off_na = 0
let leak_pa = 0
let track_mv = 0
let idle_pa = 0
let cal_first = 0
let cal_last = 0
let miss = 0

* Ramp vint slowly in a transient rather than sweeping it with dc. In the sign-off's
* HSPICE mode each dc point is a new operating point that needs gmin stepping.
* Every 10 mV grid point is a corner of the ramp, so the transient lands on it, and
* 100 ms a step leaves 4 pA of charging current in the 40 pF on vint.
let span = 100m
let points = floor(vsup/0.01 + 0.5) + 1
let top = (points - 1)*0.01
let ramp_end = (points - 1)*span
compose grid start=0 stop=$&top lin=$&points
let ramp = vector(2*points)
let k = 0
while k < points
  let ramp[2*k] = k*span
  let ramp[2*k+1] = grid[k]
  let k = k + 1
end
alter vsweep dc = 0
alter @vsweep[pwl] = ramp

* hold the pulse and supply step sources at their start values while vint ramps
let low = vector(4)*0
let low[2] = 1
let high = low*0 + vsup
let high[0] = 0
let high[2] = 1
let mid = low*0 + 0.9
let mid[2] = 1
let tup_wave = @vtup[pwl]
let tupb_wave = @vtupb[pwl]
let tdn_wave = @vtdn[pwl]
let tdnb_wave = @vtdnb[pwl]
let tpre_wave = @vtpre[pwl]
let tpi_wave = @vtpi[pwl]
let push_wave = @vpush[pwl]
alter @vtup[pwl] = low
alter @vtupb[pwl] = high
alter @vtdn[pwl] = low
alter @vtdnb[pwl] = high
alter @vtpre[pwl] = high
alter @vtpi[pwl] = high
alter @vpush[pwl] = high

* ramp every gear from rail to rail, up and down pumps side by side
* Write each sweep for benches/window.py, which finds the window and its edges.
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code/4)
  let b1 = floor(($code - 4*b2)/2)
  let b0 = $code - 4*b2 - 2*b1
  let v0 = b0*vsup
  let v1 = b1*vsup
  let v2 = b2*vsup
  alter vg0 dc = $&v0
  alter vg1 dc = $&v1
  alter vg2 dc = $&v2
  tran $&span $&ramp_end 0 $&span
  let vm = v(vmid)[0]
  linearize v(vs) i(vam_up) i(vam_dn) v(vmid)
  compose v-sweep start=0 stop=$&top lin=$&points
  setscale v-sweep
  let vv = v(vs)
  let up_a = -i(vam_up)
  let down_a = i(vam_dn)
  let vmid_v = v(vmid)
  let miss = 1
  if length(vv) = points
    let miss = vecmax(abs(vv - grid))
  end
  if miss < 1e-6
    wrdata window_code{$code}.dat up_a down_a vmid_v
  else
    echo "pump_i: code $code ramp is $&miss V off its grid, no sweep written"
  end
  let near = abs(vv - vm) lt 0.0051
  let iup_mid = mean(up_a*near)/mean(near)
  let idn_mid = mean(down_a*near)/mean(near)
  let iup_ua = iup_mid*1e6
  let idn_ua = idn_mid*1e6
  echo "pump_i: code $code up $&iup_ua uA down $&idn_ua uA at vmid"
  if $code = 0
    let x1_up_ua = iup_ua
    let x1_dn_ua = idn_ua
    let x1_up = iup_mid
  end
  if $code = 7
    let x128_up_ua = iup_ua
    let x128_dn_ua = idn_ua
  end
end

* check that reference loss stops both pumps at x128, idle pump leakage with the hold closed
echo "pump_i: reference loss"
let rl_on = vsup
alter vrl dc = $&rl_on
dc vsweep 0.5 1.2 0.05
let off_na = vecmax(abs(i(vam_up)) + abs(i(vam_dn)))*1e9
let idle_pa = vecmax(abs(i(vam_idle)))*1e12
alter vrl dc = 0

* measure the calibration leg both ways at the 10 mV grid points next to vmid
echo "pump_i: calibration leg"
let cal_first = 0.5 + ceil((vm - 0.0051 - 0.5)/0.01)*0.01
let cal_last = 0.5 + floor((vm + 0.0051 - 0.5)/0.01)*0.01
alter vcal dc = $&vsup
alter vcu dc = $&vsup
dc vsweep $&cal_first $&cal_last 0.01
let near = abs(v(vs) - vm) lt 0.0051
let cal_up_ua = -mean(i(vam_idle)*near)/mean(near)*1e6
alter vcu dc = 0
alter vcd dc = $&vsup
dc vsweep $&cal_first $&cal_last 0.01
let near = abs(v(vs) - vm) lt 0.0051
let cal_dn_ua = mean(i(vam_idle)*near)/mean(near)*1e6
alter vcd dc = 0
alter vcal dc = 0

* open the hold switch, measure vint leakage and replica tracking
* Use 50 mV steps. The leakage and the buffer offset rise toward both ends of the range.
echo "pump_i: hold open"
alter vpi dc = 0
dc vsweep 0.5 1.2 0.05
let leak_pa = vecmax(abs(i(vam_idle)))*1e12
let track_mv = vecmax(abs(v(xidle.xpump.replica) - v(vs)))*1e3
alter vpi dc = $&vsup

* give the pulse sources back their waveforms and vint_up and vint_dn their 0.9 V
alter vsweep dc = 0.9
alter @vsweep[pwl] = mid
alter @vtup[pwl] = tup_wave
alter @vtupb[pwl] = tupb_wave
alter @vtdn[pwl] = tdn_wave
alter @vtdnb[pwl] = tdnb_wave
alter @vtpre[pwl] = tpre_wave
alter @vtpi[pwl] = tpi_wave
alter @vpush[pwl] = push_wave

* pulse 4 ns each way at x1, then open the hold switch
echo "pump_i: single pulses on a floating vint"
tran 20p 700n 0 1n
let dv = (v(vint_tr) - vm)*1e6
meas tran va avg dv from=60n to=95n
meas tran vb avg dv from=200n to=245n
meas tran vc avg dv from=350n to=395n
meas tran vd avg dv from=500n to=545n
meas tran ve avg dv from=650n to=695n
meas tran vf avg dv from=25n to=60n
let expect_uv = x1_up*4e-9/40e-12*1e6
let step_up_uv = vb - va
let step_dn_uv = vc - vb
let hold_step_uv = vd - vc
let held_pulse_uv = ve - vd
let drift_uv = va - vf

* compare the held vint step with the vmid step
meas tran vint_before avg v(vint_push) from=400n to=445n
meas tran vint_after avg v(vint_push) from=600n to=695n
meas tran vmid_before avg v(vmid_push) from=400n to=445n
meas tran vmid_after avg v(vmid_push) from=600n to=695n
let push_vint_mv = (vint_after - vint_before)*1e3
let push_vmid_mv = (vmid_after - vmid_before)*1e3
let push_ratio = push_vint_mv/push_vmid_mv

* print figures
echo "pump_i: supply $&vsup V, vmid $&vm V"
print x1_up_ua x1_dn_ua x128_up_ua x128_dn_ua
print cal_up_ua cal_dn_ua
print off_na idle_pa leak_pa track_mv
print expect_uv step_up_uv step_dn_uv hold_step_uv held_pulse_uv drift_uv
print push_vint_mv push_vmid_mv push_ratio
.endc
.end
