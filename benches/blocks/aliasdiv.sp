hasp_aliasdiv block bench
.options method=trap

* power the detectors apart so divider power can be read
Vdd vddd 0 {vdd}
Vdet vdet 0 {vdd}

* drive a 25 MHz alias, static low from 250 ns
Valias alias_src 0 PULSE(0 {vdd} 10n 150p 150p 19.85n 40n 6)
Ralias alias_src alias 50
Calias alias 0 10f

* load both modes with a detector and the logic
Xtwo vddd 0 alias vddd fb_two hasp_aliasdiv
Xone vddd 0 alias 0 fb_one hasp_aliasdiv
Xdet_two vdet 0 0 fb_two 0 vdet 0 0 u2 ub2 d2 db2 w2 l2 hasp_detector
Xdet_one vdet 0 0 fb_one 0 vdet 0 0 u1 ub1 d1 db1 w1 l1 hasp_detector
Cfb_two fb_two 0 5f
Cfb_one fb_one 0 5f

.tran 20p 450n 0 20p

.control
set num_threads=1
echo aliasdiv: running 450 ns
run
let half = v(vddd)[0]/2

* measure rising delays
let t_a2 = -1
let t_two = -1
let t_one = -1
let t_two_next = -1
meas tran t_a2 when v(alias)=$&half rise=2
meas tran t_one when v(fb_one)=$&half rise=2
let t_from = t_a2 - 1n
meas tran t_two when v(fb_two)=$&half rise=1 from=$&t_from
let t_from = t_two + 1n
meas tran t_two_next when v(fb_two)=$&half rise=1 from=$&t_from
if t_a2 > 0 & t_one > t_a2
  let delay_one = t_one - t_a2
  echo delay_follow = $&delay_one
end
if t_two > 0 & t_a2 > 0 & t_two_next > 0
  let delay_two = t_two - t_a2 - 40e-9*floor((t_two - t_a2)/40e-9)
  let period_two = t_two_next - t_two
  echo delay_divide = $&delay_two
  echo period_divide = $&period_two
end

* measure falling delay when following
let t_af = -1
let t_of = -1
meas tran t_af when v(alias)=$&half fall=2
meas tran t_of when v(fb_one)=$&half fall=1 from=$&t_af
if t_af > 0 & t_of > 0
  let delay_fall = t_of - t_af
  echo delay_follow_fall = $&delay_fall
end

* check state held while alias is static
let v_hold_start = -1
let v_hold_end = -1
meas tran v_hold_start find v(fb_two) at=250n
meas tran v_hold_end find v(fb_two) at=449n
if v_hold_start > -1 & v_hold_end > -1
  let hold_drift = abs(v_hold_end - v_hold_start)
  echo hold_level = $&v_hold_end
  echo hold_drift = $&hold_drift
end

* report power at 25 MHz
let i_avg = -1
meas tran i_avg avg i(vdd) from=40n to=200n
if i_avg > -1
  let power = -i_avg*v(vddd)[0]/2
  echo power_per_aliasdiv = $&power
end
.endc
.end
