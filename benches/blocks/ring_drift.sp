hasp_ring on one band at vint = vmid, biased by hasp_bias
.options method=trap
.param band=8

* supplies and static codes
vdda vdda 0 {vdd}
vload vload 0 {vdd}
vss vss 0 0
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 {vdd}
vrun run 0 {vdd}

* bias block feeds the ring; vint sits at vmid and vprop at vpref
xbias vdda vss ib_ring ib_pp ib_pi vmid vpref ib_cal hasp_bias
xd_pp ib_pp ib_pp vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_pi ib_pi ib_pi vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring vdda vss band0 band1 band2 band3 vmid vmid vpref vpref run ib_ring
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 hasp_ring

* load on every phase: outbuf input, sampler input or dummy, prescaler input or dummy, wire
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
xl0 ph0 vload vss phase_load
xl1 ph1 vload vss phase_load
xl2 ph2 vload vss phase_load
xl3 ph3 vload vss phase_load
xl4 ph4 vload vss phase_load
xl5 ph5 vload vss phase_load
xl6 ph6 vload vss phase_load
xl7 ph7 vload vss phase_load

.ic v(ph0)=0 v(ph4)={vdd}

.control
set num_threads=1

* run 60 ns at 25 ps steps, eight cycles measured after start-up
tran 25p 60n 0 25p
meas tran vsup avg v(vdda) from=20n to=60n
let half = vsup/2
meas tran t1 when v(ph0)=$&half rise=1 td=20n
meas tran t2 when v(ph0)=$&half rise=9 td=20n
let band8_mhz = 8/(t2 - t1)/1e6
echo "band8_mhz = $&band8_mhz"
.endc
.end
