* hasp_bias and hasp_ring stand-ins, for the start-up bench tests

* The currents in uA come from .param ring_ua, pp_ua and pi_ua, which the test sets.

* source each current once the supply is up, with 0.2 V of compliance
.subckt hasp_bias vdda vss ib_ring ib_pp ib_pi vmid vpref ib_cal
bring vdda ib_ring i = ring_ua*1e-6*min(1, max(0, (v(vdda, vss) - 1.2)/0.3))*min(1, max(0, v(vdda, ib_ring)/0.2))
bpp vdda ib_pp i = pp_ua*1e-6*min(1, max(0, (v(vdda, vss) - 1.2)/0.3))*min(1, max(0, v(vdda, ib_pp)/0.2))
bpi vdda ib_pi i = pi_ua*1e-6*min(1, max(0, (v(vdda, vss) - 1.2)/0.3))*min(1, max(0, v(vdda, ib_pi)/0.2))
bcal vdda ib_cal i = 3.7e-6*min(1, max(0, (v(vdda, vss) - 1.2)/0.3))*min(1, max(0, v(vdda, ib_cal)/0.2))

* divide the supply
rmidtop vdda vmid 30k
rmidbot vmid vss 30k
rpreftop vdda vpref 30k
rprefbot vpref vss 30k
.ends hasp_bias

* load ib_ring with 12 kohm, and settle the filtered line ib_f onto it after filter_start
* The line decays with filter_tau and rings with filter_period, from below for filter_sign = 1 and
* from above for -1, from .param values the test sets.
.subckt hasp_ring vdda vss band0 band1 band2 band3 vint vmid vprop vpref run cal ib_ring
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
rin ib_ring vss 12k
bline ib_f vss v = v(ib_ring, vss)*(1 - filter_sign*exp(-max(time - filter_start, 0)/filter_tau)
+ *cos(2*pi*max(time - filter_start, 0)/filter_period))
.ends hasp_ring
