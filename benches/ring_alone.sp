hasp_ring alone at band 15, both ends of the integral window
* bypass=0 comes from the configuration's spice options
.options method=trap

* scale the window's ends, 0.5 to 1.2 V at 1.71 V, with the supply
.param vtop = {1.2*vdd/1.71}
.param vbottom = {0.5*vdd/1.71}

* power the deck
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* set band 15 and run, each through 50 ohm
vcode code 0 {vdd}
rb0 code band0 50
rb1 code band1 50
rb2 code band2 50
rb3 code band3 50
rrun code run 50

* feed the ring's reference current
iring vdda ib_ring 20u

* hold vmid, vprop and vpref at rest, each through 1 kohm
vmid_source mid_source 0 {vdd/2}
rmid mid_source vmid 1k
vpref_source pref_source 0 {vdd/2}
rpref pref_source vpref 1k
rprop pref_source vprop 1k

* hold vint at the window's top, then step it to the bottom at 40 ns
vint_source int_source 0 pwl(0 {vtop} 40n {vtop} 40.2n {vbottom})
rint int_source vint 1k

xring vdda vss band0 band1 band2 band3 vint vmid vprop vpref run ib_ring
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 hasp_ring

* buffer every phase
xoutbuf0 vddd vss ph0 ck0 tap0 hasp_outbuf
xoutbuf1 vddd vss ph1 ck1 tap1 hasp_outbuf
xoutbuf2 vddd vss ph2 ck2 tap2 hasp_outbuf
xoutbuf3 vddd vss ph3 ck3 tap3 hasp_outbuf
xoutbuf4 vddd vss ph4 ck4 tap4 hasp_outbuf
xoutbuf5 vddd vss ph5 ck5 tap5 hasp_outbuf
xoutbuf6 vddd vss ph6 ck6 tap6 hasp_outbuf
xoutbuf7 vddd vss ph7 ck7 tap7 hasp_outbuf

* load every clock with 50 fF of MIM
xcl0 ck0 vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcl1 ck1 vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcl2 ck2 vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcl3 ck3 vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcl4 ck4 vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcl5 ck5 vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcl6 ck6 vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
xcl7 ck7 vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* load the taps with the sampler on tap0 and tap4 and the prescaler on tap2
* fs is held low through its source impedance, because an fs edge inside a timed window would
* bias the mean period. The clocked sampler's pull on the ring is judged by the kickback row.
vfs fs_source 0 0
rfs fs_source fs 50
xsampler vdda vss fs tap0 tap4 alias hasp_sampler
xprescaler vddd vss tap2 vss clk_pre hasp_prescaler

* add the top level's estimated wires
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

* start the ring from a snapshot of its fundamental mode
.ic v(ph0)={vdd} v(ph1)={vdd*0.8536} v(ph2)={vdd/2} v(ph3)={vdd*0.1464}
.ic v(ph4)=0 v(ph5)={vdd*0.1464} v(ph6)={vdd/2} v(ph7)={vdd*0.8536}

* step at 8 ps, over 60 steps a cycle up to 2 GHz
.tran 8p 88n 0 8p

* time 20 cycles at the top from 10 ns, and at the bottom from 20 ns after the step
* Edges are rising crossings of ph0 over ph4, which need no threshold. From the operating point
* the ring is within 0.01 % of its settled frequency by 10 ns, and after the step the control
* lines settle with a time constant of about 4 ns.
* A ring under 670 MHz carries its top window past the step, and it fails the 800 MHz row
* either way. An edge not found fails the figures built on it, which voids the run.
.meas tran top_start when v(ph0)=v(ph4) rise=1 td=10n
.meas tran top_end when v(ph0)=v(ph4) rise=21 td=10n
.meas tran bottom_start when v(ph0)=v(ph4) rise=1 td=60n
.meas tran bottom_end when v(ph0)=v(ph4) rise=21 td=60n
.meas tran high_mhz param='20e-6/(top_end - top_start)'
.meas tran band15_bottom_mhz param='20e-6/(bottom_end - bottom_start)'
.meas tran band15_kvco_mhz_per_v param='(high_mhz - band15_bottom_mhz)/(vtop - vbottom)'

* differential crossing of each phase over its complement, one cycle near the end of the top window
.meas tran cross0 when v(ph0)=v(ph4) rise=1 td=30n
.meas tran cross1 when v(ph1)=v(ph5) rise=1 td=30n
.meas tran cross2 when v(ph2)=v(ph6) rise=1 td=30n
.meas tran cross3 when v(ph3)=v(ph7) rise=1 td=30n
.meas tran cross4 when v(ph4)=v(ph0) rise=1 td=30n
.meas tran cross5 when v(ph5)=v(ph1) rise=1 td=30n
.meas tran cross6 when v(ph6)=v(ph2) rise=1 td=30n
.meas tran cross7 when v(ph7)=v(ph3) rise=1 td=30n

* check vint at the ring in each window
.meas tran vint_top_v avg v(vint) from=10n to=40n
.meas tran vint_bottom_v avg v(vint) from=60n to=88n

* leave the run to batch mode
* A run command here makes ngspice evaluate the measures a second time after the control
* block, where every param measure fails.
.control
set num_threads=1
.endc
.end
