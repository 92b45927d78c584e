hasp_div5 block bench
.options method=trap

* drive fs through 50 ohm with 150 ps edges
Vdd vddd 0 {vdd}
Vfs fs_src 0 PULSE(0 {vdd} 2n 150p 150p 3.85n 8n)
Rfs fs_src fs 50
Cfs fs 0 20f

* load one divider with the detector and the logic
Xdiv vddd 0 fs ref early late hasp_div5
Vdet vdet 0 {vdd}
Xdet vdet 0 ref 0 0 vdet early late up upb dn dnb wide lost hasp_detector
Cref ref 0 5f
Cup up 0 20f
Cupb upb 0 20f
Cdn dn 0 20f
Cdnb dnb 0 20f
Cwide wide 0 5f

* force eight more dividers into every state of q0 q1 q2
Xs0 vddd 0 fs ref0 e0 l0 hasp_div5
Xs1 vddd 0 fs ref1 e1 l1 hasp_div5
Xs2 vddd 0 fs ref2 e2 l2 hasp_div5
Xs3 vddd 0 fs ref3 e3 l3 hasp_div5
Xs4 vddd 0 fs ref4 e4 l4 hasp_div5
Xs5 vddd 0 fs ref5 e5 l5 hasp_div5
Xs6 vddd 0 fs ref6 e6 l6 hasp_div5
Xs7 vddd 0 fs ref7 e7 l7 hasp_div5
.ic v(xs0.f0_m)=0 v(xs0.f1_m)=0 v(xs0.f2_m)=0
.ic v(xs1.f0_m)={vdd} v(xs1.f1_m)=0 v(xs1.f2_m)=0
.ic v(xs2.f0_m)=0 v(xs2.f1_m)={vdd} v(xs2.f2_m)=0
.ic v(xs3.f0_m)={vdd} v(xs3.f1_m)={vdd} v(xs3.f2_m)=0
.ic v(xs4.f0_m)=0 v(xs4.f1_m)=0 v(xs4.f2_m)={vdd}
.ic v(xs5.f0_m)={vdd} v(xs5.f1_m)=0 v(xs5.f2_m)={vdd}
.ic v(xs6.f0_m)=0 v(xs6.f1_m)={vdd} v(xs6.f2_m)={vdd}
.ic v(xs7.f0_m)={vdd} v(xs7.f1_m)={vdd} v(xs7.f2_m)={vdd}
.ic v(xs0.f0_s)={vdd} v(xs0.f1_s)={vdd} v(xs0.f2_s)={vdd}
.ic v(xs1.f0_s)=0 v(xs1.f1_s)={vdd} v(xs1.f2_s)={vdd}
.ic v(xs2.f0_s)={vdd} v(xs2.f1_s)=0 v(xs2.f2_s)={vdd}
.ic v(xs3.f0_s)=0 v(xs3.f1_s)=0 v(xs3.f2_s)={vdd}
.ic v(xs4.f0_s)={vdd} v(xs4.f1_s)={vdd} v(xs4.f2_s)=0
.ic v(xs5.f0_s)=0 v(xs5.f1_s)={vdd} v(xs5.f2_s)=0
.ic v(xs6.f0_s)={vdd} v(xs6.f1_s)=0 v(xs6.f2_s)=0
.ic v(xs7.f0_s)=0 v(xs7.f1_s)=0 v(xs7.f2_s)=0
Cr0 ref0 0 10f
Cr1 ref1 0 10f
Cr2 ref2 0 10f
Cr3 ref3 0 10f
Cr4 ref4 0 10f
Cr5 ref5 0 10f
Cr6 ref6 0 10f
Cr7 ref7 0 10f

.tran 20p 200n 0 20p

.control
set num_threads=1
echo div5: running 200 ns with nine instances
run
let half = v(vddd)[0]/2
let period = 8e-9

* find the first falling fs edge
let t_fs = -1
meas tran t_fs when v(fs)=$&half fall=1
if t_fs < 0
  echo div5: fs edge not found
  quit 1
end

* measure delays and widths in the third cycle
foreach sig ref early late
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v($sig)=$&half rise=3
  meas tran t_fall when v($sig)=$&half fall=1 from=$&t_rise
  if t_rise > 0
    let since = t_rise - t_fs
    let delay = since - period*floor(since/period)
    echo delay_$sig = $&delay
    if t_fall > t_rise
      let width = t_fall - t_rise
      echo width_$sig = $&width
    end
  end
end

* measure strobe placement about ref
let t_ref = -1
let t_early = -1
let t_late = -1
let t_ref2 = -1
meas tran t_ref when v(ref)=$&half rise=3
meas tran t_ref2 when v(ref)=$&half rise=4
let t_from = t_ref - 12e-9
meas tran t_early when v(early)=$&half rise=1 from=$&t_from
meas tran t_late when v(late)=$&half rise=1 from=$&t_ref
if t_ref > 0 & t_ref2 > 0 & t_early > 0 & t_late > 0
  let ref_period = t_ref2 - t_ref
  let early_lead = t_ref - t_early
  let late_lag = t_late - t_ref
  echo ref_period = $&ref_period
  echo early_lead = $&early_lead
  echo late_lag = $&late_lag
end

* check the fourth period from every state
let worst = 0
let index = 0
while index < 8
  let t_a = -1
  let t_b = -1
  meas tran t_a when v(ref$&index)=$&half rise=3
  meas tran t_b when v(ref$&index)=$&half rise=4
  if t_a > 0 & t_b > 0
    let ref_period = t_b - t_a
    let err = abs(ref_period - 40e-9)
    echo start_period_$&index = $&ref_period
    if err > worst
      let worst = err
    end
  else
    let worst = 1
    echo start_$&index: no steady reference
  end
  let index = index + 1
end
echo start_period_error = $&worst

* report power per divider
let t_p = -1
meas tran t_p avg i(vdd) from=100n to=140n
if t_p > -1
  let power = -t_p*v(vddd)[0]/9
  echo power_per_div5 = $&power
end
.endc
.end
