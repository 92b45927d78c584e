* HASP top level

* Joins the ten leaf cells. Benches include this file after the cell netlists
* (transistor netlists from build/netlist, or the views in spice/behavioural).
* The codes and enables are ports because hasp_ctrl, which drives them, is
* not part of this level yet.

.subckt hasp vdda vddd vss fs band0 band1 band2 band3 swap div2
+ gp0 gp1 gp2 gi0 gi1 gi2 pd_en pp_en pi_en cal cal_up cal_dn preset run
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_ref fb wide ref_lost clk_pre

* bias and references
xbias vdda vss ib_ring ib_pp ib_pi vmid vpref ib_cal hasp_bias

* oscillator
xring vdda vss band0 band1 band2 band3 vint vmid vprop vpref run ib_ring
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 hasp_ring

* alias path
xsampler vdda vss fs tap0 tap4 alias hasp_sampler
xaliasdiv vddd vss alias div2 fb hasp_aliasdiv

* reference path
xdiv5 vddd vss fs clk_ref strobe_early strobe_late hasp_div5

* detector and pumps
xdetector vddd vss clk_ref fb swap pd_en strobe_early strobe_late
+ up upb dn dnb wide ref_lost hasp_detector
xpump_p vdda vss up upb dn dnb gp0 gp1 gp2 pp_en ref_lost ib_pp vprop vpref
+ hasp_pump_p
xpump_i vdda vss up upb dn dnb gi0 gi1 gi2 cal cal_up cal_dn preset pi_en
+ ref_lost ib_pi vmid vint band0 band1 band2 band3 ib_cal hasp_pump_i

* calibration prescaler
xprescaler vddd vss tap2 cal clk_pre hasp_prescaler

* output buffers
xoutbuf0 vddd vss ph0 ck0 tap0 hasp_outbuf
xoutbuf1 vddd vss ph1 ck1 tap1 hasp_outbuf
xoutbuf2 vddd vss ph2 ck2 tap2 hasp_outbuf
xoutbuf3 vddd vss ph3 ck3 tap3 hasp_outbuf
xoutbuf4 vddd vss ph4 ck4 tap4 hasp_outbuf
xoutbuf5 vddd vss ph5 ck5 tap5 hasp_outbuf
xoutbuf6 vddd vss ph6 ck6 tap6 hasp_outbuf
xoutbuf7 vddd vss ph7 ck7 tap7 hasp_outbuf

* estimated wires between blocks
* Phases run about 60 um from the ring to the buffer row;
* the other nets are short hops between neighbouring blocks.
Cw_ph0 ph0 vss 8f
Cw_ph1 ph1 vss 8f
Cw_ph2 ph2 vss 8f
Cw_ph3 ph3 vss 8f
Cw_ph4 ph4 vss 8f
Cw_ph5 ph5 vss 8f
Cw_ph6 ph6 vss 8f
Cw_ph7 ph7 vss 8f
* Taps run from the buffer row to the sampler (tap0, tap4) and the prescaler (tap2);
* the others end at their buffer.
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
Cw_fb fb vss 4f
Cw_clk_ref clk_ref vss 6f
Cw_strobe_early strobe_early vss 4f
Cw_strobe_late strobe_late vss 4f
Cw_up up vss 5f
Cw_upb upb vss 5f
Cw_dn dn vss 5f
Cw_dnb dnb vss 5f
Cw_ref_lost ref_lost vss 5f
Cw_vint vint vss 10f
Cw_vprop vprop vss 6f
Cw_vpref vpref vss 6f
Cw_vmid vmid vss 10f
Cw_ib_ring ib_ring vss 5f
Cw_ib_pp ib_pp vss 8f
Cw_ib_pi ib_pi vss 8f
.ends hasp
