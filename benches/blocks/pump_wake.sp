hasp pump wake bench: pulse charge after the enable or ref_lost releases
.options method=trap
.param t_release=1u t_first=10n period=40n pulses=25
.csparam vsup={vdd}
.csparam t_release={t_release}
.csparam t_first={t_first}
.csparam period={period}
.csparam pulses={pulses}
.csparam t_stop={t_release + t_first + pulses*period}

* power both copies
vdda vdda 0 {vdd}

* hold every pump at x1 with calibration and preset off
vlo lo 0 0
vhi hi 0 {vdd}

* drive the releases through 50 ohm with 150 ps edges
ven_src en_src 0 pwl(0 0 {t_release - 75p} 0 {t_release + 75p} {vdd})
ren en_src en 50
vlost_src lost_src 0 pwl(0 {vdd} {t_release - 75p} {vdd} {t_release + 75p} 0)
rlost lost_src lost 50

* drive 4 ns up pulses every period from the release, 150 ps edges through 50 ohm
vup_src up_src 0 pulse(0 {vdd} {t_release + t_first - 75p} 150p 150p 3.85n {period})
vupb_src upb_src 0 pulse({vdd} 0 {t_release + t_first - 75p} 150p 150p 3.85n {period})
rup_en up_src up_en 50
rupb_en upb_src upb_en 50
rup_rl up_src up_rl 50
rupb_rl upb_src upb_rl 50
rdn dn_src dn 50
rdnb dnb_src dnb 50
vdn_src dn_src 0 0
vdnb_src dnb_src 0 {vdd}

* bias both pumps from one bias block per case
.subckt wake_case vdda up upb dn dnb pp_en pi_en ref_lost lo
xbias vdda 0 ib_ring ib_pp ib_pi vmid vpref ib_cal hasp_bias
xring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=2 m=2
xpp vdda 0 up upb dn dnb lo lo lo pp_en ref_lost ib_pp vprop vpref hasp_pump_p
xpi vdda 0 up upb dn dnb lo lo lo lo lo lo lo pi_en ref_lost ib_pi vmid vint lo lo lo lo ib_cal hasp_pump_i

* hold vprop at vpref and vint at vdd/2 through 10 ohm and an ammeter
* The 10 ohm damps the trap ringing of a capacitor held by an ideal source.
vprop_amm vpref prop_held 0
rprop prop_held vprop 10
vint_src int_src 0 {vdd/2}
vint_amm int_src int_held 0
rint int_held vint 10
.ends

* enables held off, then ref_lost held on
xen vdda up_en upb_en dn dnb en en lo lo wake_case
xrl vdda up_rl upb_rl dn dnb hi hi lost lo wake_case

.control
set num_threads=1
echo "pump_wake: $&pulses pulses of 4 ns every $&period s after a release at $&t_release s"
* Keep the max step off the 20 ps grid, where the run stopped with a tiny time step on an up edge.
tran 20p $&t_stop 0 25p
let t_end = time[length(time) - 1]
if t_end lt t_stop - 1e-12
  echo "pump_wake: transient stopped at $&t_end s, no figures"
  quit 1
end

* measure the charge of every pulse into vprop and vint
* The window starts 2 ns ahead of the up edge and ends 2 ns before the next one.
* Each ammeter reads the pump current as negative, so every charge is negated.
let q_p_en = vector(pulses)
let q_i_en = vector(pulses)
let q_p_rl = vector(pulses)
let q_i_rl = vector(pulses)
let failed = 0
let k = 0
while k lt pulses
  let t_from = t_release + t_first + k*period - 2e-9
  let t_to = t_from + period - 4e-9
  let q = 1e30
  meas tran q integ i(v.xen.vprop_amm) from=$&t_from to=$&t_to
  let q_p_en[k] = -q
  let failed = failed + (q gt 1e29) + (q ne q)
  let q = 1e30
  meas tran q integ i(v.xen.vint_amm) from=$&t_from to=$&t_to
  let q_i_en[k] = -q
  let failed = failed + (q gt 1e29) + (q ne q)
  let q = 1e30
  meas tran q integ i(v.xrl.vprop_amm) from=$&t_from to=$&t_to
  let q_p_rl[k] = -q
  let failed = failed + (q gt 1e29) + (q ne q)
  let q = 1e30
  meas tran q integ i(v.xrl.vint_amm) from=$&t_from to=$&t_to
  let q_i_rl[k] = -q
  let failed = failed + (q gt 1e29) + (q ne q)
  let k = k + 1
end
if failed gt 0
  echo "pump_wake: $&failed charge measures failed, no figures"
  quit 1
end

* find the last pulse off its steady charge by more than 5 %
* The steady charge is the mean of the last three pulses, which must agree within 1 %.
* It must also lie within 30 % of 4 ns at x1, so a pump that never wakes gives no figure.
let index = vector(pulses)
let tail = index ge pulses - 3
let nominal_p = 8e-6*4e-9
let nominal_i = 0.1e-6*4e-9
foreach pump p i
  let found_$pump = 0
  let worst_$pump = 0
  foreach release en rl
    let qq = q_{$pump}_$release
    let steady = mean(qq*tail)*pulses/3
    let spread = (vecmax(qq*tail - steady*tail) - vecmin(qq*tail - steady*tail))/abs(steady)
    let off_nominal = abs(steady/nominal_$pump - 1)
    let q_first_fc = qq[0]*1e15
    let q_steady_fc = steady*1e15
    echo "pump_wake: {$pump}_$release first pulse $&q_first_fc fC, steady $&q_steady_fc fC"
    if (spread gt 0.01) | (off_nominal gt 0.3)
      echo "pump_wake: {$pump}_$release not settled by the end of the run"
    else
      let first_pct = qq[0]/steady*100
      echo "first_{$pump}_{$release}_pct = $&first_pct"
      let bad = abs(qq - steady) gt 0.05*abs(steady)
      let last_bad = vecmax(bad*(index + 1)) - 1
      let wake = (t_first + (last_bad + 1)*period + 4e-9)*1e9
      echo "wake_{$pump}_{$release}_ns = $&wake"
      let found_$pump = found_$pump + 1
      let worst_$pump = (worst_$pump + wake + abs(worst_$pump - wake))/2
    end
  end
end

* print the later release of each pump
if found_p = 2
  echo "wake_p_ns = $&worst_p"
end
if found_i = 2
  echo "wake_i_ns = $&worst_i"
end
.endc
.end
