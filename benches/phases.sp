hasp phase spacing of the eight clock outputs
.options method=trap bypass=0
.csparam vsup={vdd}
.csparam mismatch={MC_MM_SWITCH}

* ring at 800 MHz, band and vint by corner supply
* Band 9 with vint 0.008 V above vmid puts the drawn ring at 800 MHz at typical, from the model
* bench's band table on the drawn ring (798.1 MHz on band 9 at vint = vmid, Kvco_i 235 MHz/V above
* vmid). Slow takes band 12 and +0.048 V (792.9 MHz, 149 MHz/V), and fast band 7 and -0.071 V
* (826.4 MHz, 371 MHz/V below vmid).
* The mismatch samples keep the same band and vint, so they spread about 800 MHz, and only the
* run without mismatch is held to it.
.param band = {vdd < 1.75 ? 12 : (vdd > 1.85 ? 7 : 9)}
.param vint_offset = {vdd < 1.75 ? 0.048 : (vdd > 1.85 ? -0.071 : 0.008)}
.param b0 = {band - 2*floor(band/2)}
.param b1 = {floor(band/2) - 2*floor(band/4)}
.param b2 = {floor(band/4) - 2*floor(band/8)}
.param b3 = {floor(band/8)}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* bias, with the pump mirror inputs as their loads
xbias vdda vss ib_ring ib_pp ib_pi vmid vpref ib_cal hasp_bias
xd_pp ib_pp ib_pp vss vss sky130_fd_pr__nfet_01v8 L=2 W=1.07 nf=1 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
xd_pi ib_pi ib_pi vss vss sky130_fd_pr__nfet_01v8 L=5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* static band code
vb0 band0 0 {vdd*b0}
vb1 band1 0 {vdd*b1}
vb2 band2 0 {vdd*b2}
vb3 band3 0 {vdd*b3}

* vint held from its own source through 1 kohm, as the integral capacitor holds it
vint_source int_source 0 {vdd/2 + vint_offset}
rint int_source vint 1k

* ring with vprop at vpref
xring vdda vss band0 band1 band2 band3 vint vmid vpref vpref vddd ib_ring
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 hasp_ring

* output buffers
xoutbuf0 vddd vss ph0 ck0 tap0 hasp_outbuf
xoutbuf1 vddd vss ph1 ck1 tap1 hasp_outbuf
xoutbuf2 vddd vss ph2 ck2 tap2 hasp_outbuf
xoutbuf3 vddd vss ph3 ck3 tap3 hasp_outbuf
xoutbuf4 vddd vss ph4 ck4 tap4 hasp_outbuf
xoutbuf5 vddd vss ph5 ck5 tap5 hasp_outbuf
xoutbuf6 vddd vss ph6 ck6 tap6 hasp_outbuf
xoutbuf7 vddd vss ph7 ck7 tap7 hasp_outbuf

* clock loads, 50 fF of MIM each
xcl0 ck0 vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcl1 ck1 vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcl2 ck2 vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcl3 ck3 vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcl4 ck4 vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcl5 ck5 vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcl6 ck6 vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcl7 ck7 vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* tap loads: sampler on tap0 and tap4, prescaler on tap2
* fs is held low through its source impedance, because the clocked sampler's pull on the ring
* is judged by the kickback row. cal is low, as in mission mode.
vfs fs_source 0 0
rfs fs_source fs 50
xsampler vdda vss fs tap0 tap4 alias hasp_sampler
xprescaler vddd vss tap2 vss clk_pre hasp_prescaler

* estimated wires as in the top level
Cw_ph0 ph0 vss 8f
Cw_ph1 ph1 vss 8f
Cw_ph2 ph2 vss 8f
Cw_ph3 ph3 vss 8f
Cw_ph4 ph4 vss 8f
Cw_ph5 ph5 vss 8f
Cw_ph6 ph6 vss 8f
Cw_ph7 ph7 vss 8f
Cw_tap0 tap0 vss 4f
Cw_tap1 tap1 vss 0.5f
Cw_tap2 tap2 vss 4f
Cw_tap3 tap3 vss 0.5f
Cw_tap4 tap4 vss 4f
Cw_tap5 tap5 vss 0.5f
Cw_tap6 tap6 vss 0.5f
Cw_tap7 tap7 vss 0.5f
Cw_fs fs vss 15f
Cw_alias alias vss 4f
Cw_vint vint vss 10f
Cw_vmid vmid vss 10f
Cw_vprop vpref vss 6f
Cw_vpref vpref vss 6f
Cw_ib_ring ib_ring vss 5f
Cw_ib_pp ib_pp vss 8f
Cw_ib_pi ib_pi vss 8f

* start the ring from a snapshot of its fundamental mode
.ic v(ph0)={vdd} v(ph1)={vdd*0.8536} v(ph2)={vdd/2} v(ph3)={vdd*0.1464}
.ic v(ph4)=0 v(ph5)={vdd*0.1464} v(ph6)={vdd/2} v(ph7)={vdd*0.8536}

* shunt every node with 1 Tohm to ground
* One mismatch sample at typical found no operating point by gmin or source stepping, with the matrix
* singular at vmid, and its transient operating point ran past the time-out. A picoampere a volt
* leaves the ring's microampere currents as they are.
.option rshunt=1e12

.save v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(vint) v(vmid) v(vpref)

.control
set num_threads=1

* run four ck0 cycles from 10 ns at 200 steps a cycle of 800 MHz
* From its snapshot the ring's spacing settles to within 0.01 degree in 3 ns and its frequency
* to within 0.05 % in 10 ns. The stop leaves room for five periods down to 570 MHz.
let start = 10n
let cycles = 4
let stop = start + (cycles + 1)*1.75n
echo "phases: transient to $&stop s"
tran 6.25p $&stop 0 6.25p

* find the window
let vh = vsup/2
let first = -1
let last = -1
let closing = cycles + 1
meas tran first when v(ck0)=$&vh rise=1 td=$&start
meas tran last when v(ck0)=$&vh rise=$&closing td=$&start
if first < start | last <= first
  echo "phases: ck0 edges missing"
  quit 1
end
let period = (last - first)/cycles

* walk the rising edges ck0, ck1 ... ck7, ck0 through every cycle
* spacing[k] sums the time from ck(k-1) to ck(k), and spacing[0] from ck7 to the next ck0.
let spacing = vector(8)*0
let prev = first
let cycle = 0
while cycle < cycles
  foreach k 1 2 3 4 5 6 7 0
    let edge = -1
    meas tran edge when v(ck$k)=$&vh rise=1 td=$&prev
    if edge <= prev
      echo "phases: no rising edge of ck$k after $&prev s"
      quit 1
    end
    let spacing[$k] = spacing[$k] + edge - prev
    let prev = edge
  end
  let cycle = cycle + 1

  * A walk that needs more than one period per cycle has the phases out of order.
  if abs(prev - first - cycle*period) > period/4
    echo "phases: the eight edges of cycle $&cycle do not close in one period"
    quit 1
  end
end

* average each spacing and take the worst
let degrees = 360*spacing/(last - first)
let error = abs(degrees - 45)
let spacing_error_deg = vecmax(error)
let freq_mhz = 1e-6/period
foreach k 0 1 2 3 4 5 6 7
  let into = degrees[$k]
  echo "phases: spacing into ck$k $&into deg"
end
echo spacing_error_deg = $&spacing_error_deg
echo freq_mhz = $&freq_mhz

* hold the run without mismatch to 800 MHz within 2 %
if mismatch = 0
  if abs(freq_mhz/800 - 1) > 0.02
    echo "phases: the run without mismatch is at $&freq_mhz MHz, more than 2 % from 800 MHz"
    quit 1
  end
end
.endc
.end
