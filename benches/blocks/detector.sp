hasp_detector block bench
.options method=trap

Vdd vddd 0 {vdd}

* drive ref and the strobes through 50 ohm
Vref ref_src 0 PULSE(0 {vdd} 20n 150p 150p 7.85n 40n)
Rref ref_src ref 50
Vearly early_src 0 PULSE(0 {vdd} 12n 150p 150p 7.85n 40n)
Rearly early_src early 50
Vlate late_src 0 PULSE(0 {vdd} 28n 150p 150p 7.85n 40n)
Rlate late_src late 50

* drive fb late 4, late 12, early 4, early 12 ns, then aligned
Vfb fb_src 0 PWL(0 0 24n 0 24.15n {vdd} 44n {vdd} 44.15n 0 64n 0 64.15n {vdd} 84n {vdd}
+ 84.15n 0 112n 0 112.15n {vdd} 132n {vdd} 132.15n 0 136n 0 136.15n {vdd} 156n {vdd}
+ 156.15n 0 168n 0 168.15n {vdd} 188n {vdd} 188.15n 0 220n 0 220.15n {vdd} 240n {vdd}
+ 240.15n 0 260n 0 260.15n {vdd} 280n {vdd} 280.15n 0 300n 0 300.15n {vdd} 320n {vdd}
+ 320.15n 0 340n 0 340.15n {vdd} 360n {vdd} 360.15n 0 380n 0 380.15n {vdd} 400n {vdd}
+ 400.15n 0 420n 0 420.15n {vdd} 440n {vdd} 440.15n 0 460n 0 460.15n {vdd} 480n {vdd}
+ 480.15n 0 500n 0 500.15n {vdd} 520n {vdd} 520.15n 0 540n 0 540.15n {vdd} 560n {vdd}
+ 560.15n 0 580n 0 580.15n {vdd} 600n {vdd} 600.15n 0 620n 0 620.15n {vdd} 640n {vdd}
+ 640.15n 0 660n 0 660.15n {vdd} 680n {vdd} 680.15n 0)
Rfb fb_src fb 50

* stop ref low with up held, and stop ref high
Vstop stop_src 0 PULSE(0 {vdd} 20n 150p 150p 7.85n 40n 3)
Rstop stop_src stop 50
Vstopfb stopfb_src 0 PULSE(0 {vdd} 32n 150p 150p 19.85n 40n 2)
Rstopfb stopfb_src stopfb 50
Vhigh high_src 0 PWL(0 0 20n 0 20.15n {vdd} 28n {vdd} 28.15n 0 60n 0 60.15n {vdd} 68n {vdd} 68.15n 0 100n 0 100.15n {vdd})
Rhigh high_src high 50

* place detectors normal, swapped, disabled, stopped low, stopped high
X1 vddd 0 ref fb 0 vddd early late up1 upb1 dn1 dnb1 wide1 lost1 hasp_detector
X2 vddd 0 ref fb vddd vddd early late up2 upb2 dn2 dnb2 wide2 lost2 hasp_detector
X3 vddd 0 ref fb 0 0 early late up3 upb3 dn3 dnb3 wide3 lost3 hasp_detector
X4 vddd 0 stop stopfb 0 vddd early late up4 upb4 dn4 dnb4 wide4 lost4 hasp_detector
X5 vddd 0 high 0 0 vddd early late up5 upb5 dn5 dnb5 wide5 lost5 hasp_detector

* load outputs like the pump switches and the logic
.subckt pumpload up upb dn dnb wide lost
Cup up 0 20f
Cupb upb 0 20f
Cdn dn 0 20f
Cdnb dnb 0 20f
Cwide wide 0 5f
Clost lost 0 30f
.ends
XL1 up1 upb1 dn1 dnb1 wide1 lost1 pumpload
XL2 up2 upb2 dn2 dnb2 wide2 lost2 pumpload
XL3 up3 upb3 dn3 dnb3 wide3 lost3 pumpload
XL4 up4 upb4 dn4 dnb4 wide4 lost4 pumpload
XL5 up5 upb5 dn5 dnb5 wide5 lost5 pumpload

.tran 50p 600n 0 50p

.control
set num_threads=1
echo detector: running 600 ns with five detectors
run
let half = v(vddd)[0]/2

* measure pulse widths cycle by cycle
let t_on = -1
let t_off = -1
meas tran t_on when v(up1)=$&half rise=1 from=58n
meas tran t_off when v(up1)=$&half fall=1 from=58n
if t_on > 0 & t_off > t_on
  let width = t_off - t_on
  echo width_up_late4 = $&width
end
let t_on = -1
let t_off = -1
meas tran t_on when v(dn1)=$&half rise=1 from=58n
meas tran t_off when v(dn1)=$&half fall=1 from=58n
if t_on > 0 & t_off > t_on
  let width = t_off - t_on
  echo width_dn_late4 = $&width
end
let t_on = -1
let t_off = -1
meas tran t_on when v(up1)=$&half rise=1 from=98n
meas tran t_off when v(up1)=$&half fall=1 from=98n
if t_on > 0 & t_off > t_on
  let width = t_off - t_on
  echo width_up_late12 = $&width
end
let t_on = -1
let t_off = -1
meas tran t_on when v(dn1)=$&half rise=1 from=130n
meas tran t_off when v(dn1)=$&half fall=1 from=130n
if t_on > 0 & t_off > t_on
  let width = t_off - t_on
  echo width_dn_early4 = $&width
end
let t_on = -1
let t_off = -1
meas tran t_on when v(dn1)=$&half rise=1 from=160n
meas tran t_off when v(dn1)=$&half fall=1 from=160n
if t_on > 0 & t_off > t_on
  let width = t_off - t_on
  echo width_dn_early12 = $&width
end
let t_on = -1
let t_off = -1
meas tran t_on when v(up1)=$&half rise=1 from=215n
meas tran t_off when v(up1)=$&half fall=1 from=215n
if t_on > 0 & t_off > t_on
  let width = t_off - t_on
  echo width_up_aligned = $&width
end
let t_on = -1
let t_off = -1
meas tran t_on when v(dn1)=$&half rise=1 from=215n
meas tran t_off when v(dn1)=$&half fall=1 from=215n
if t_on > 0 & t_off > t_on
  let width = t_off - t_on
  echo width_dn_aligned = $&width
end

* read the wide flag before each strobe
let level = -1
meas tran level find v(wide1) at=99n
if level > -1
  echo wide_late4 = $&level
end
let level = -1
meas tran level find v(wide1) at=139n
if level > -1
  echo wide_late12 = $&level
end
let level = -1
meas tran level find v(wide1) at=171n
if level > -1
  echo wide_early4 = $&level
end
let level = -1
meas tran level find v(wide1) at=211n
if level > -1
  echo wide_early12 = $&level
end
let level = -1
meas tran level find v(wide1) at=251n
if level > -1
  echo wide_aligned = $&level
end

* check that swap moves the pulse to dn
let t_on = -1
let t_off = -1
meas tran t_on when v(dn2)=$&half rise=1 from=98n
meas tran t_off when v(dn2)=$&half fall=1 from=98n
if t_on > 0 & t_off > t_on
  let width = t_off - t_on
  echo width_swapped_dn_late12 = $&width
end

* measure up and upb skew
let t_u = -1
let t_ub = -1
meas tran t_u when v(up1)=$&half rise=1 from=215n
meas tran t_ub when v(upb1)=$&half fall=1 from=215n
if t_u > 0 & t_ub > 0
  let skew = t_u - t_ub
  echo skew_up_upb = $&skew
end

* check both outputs off when disabled
let peak = -1
meas tran peak max v(up3) from=30n to=250n
let peak_dn = -1
meas tran peak_dn max v(dn3) from=30n to=250n
if peak > -1 & peak_dn > -1
  echo peak_up_disabled = $&peak
  echo peak_dn_disabled = $&peak_dn
end

* measure timer peak while ref runs
let peak = -1
meas tran peak max v(x1.timer) from=30n to=600n
if peak > -1
  echo timer_peak_running = $&peak
end

* measure trip time from the last ref edge
let t_last = -1
let t_trip = -1
let t_upoff = -1
meas tran t_last when v(stop)=$&half rise=3
meas tran t_trip when v(lost4)=$&half rise=1
meas tran t_upoff when v(up4)=$&half fall=1 from=110n
if t_last > 0 & t_trip > t_last
  let trip = t_trip - t_last
  echo trip_stopped_low = $&trip
  if t_upoff > 0
    let cut = t_upoff - t_trip
    echo up_off_after_trip = $&cut
  end
end
let t_last = -1
let t_trip = -1
meas tran t_last when v(high)=$&half rise=3
meas tran t_trip when v(lost5)=$&half rise=1
if t_last > 0 & t_trip > t_last
  let trip = t_trip - t_last
  echo trip_stopped_high = $&trip
end
let level = -1
meas tran level find v(upb4) at=599n
if level > -1
  echo upb_after_trip = $&level
end
.endc
.end
