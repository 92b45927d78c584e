* hasp_bias stand-in with set output currents, for the start-up bench tests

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
