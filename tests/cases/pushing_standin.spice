* bias, ring and pump stand-ins for the pushing bench tests

* The ring runs at f0_mhz and moves by k_mhz_per_v per volt of vdda away from vdd, from .param
* values the test sets. vint follows vmid and vprop rests on vpref.
.subckt hasp_bias vdda vss ib_ring ib_pp ib_pi vmid vpref ib_cal
rmidtop vdda vmid 30k
rmidbot vmid vss 30k
rpreftop vdda vpref 30k
rprefbot vpref vss 30k
rring ib_ring vss 1meg
rpp ib_pp vss 1meg
rpi ib_pi vss 1meg
rcal ib_cal vss 1meg
.ends hasp_bias

.subckt hasp_ring vdda vss band0 band1 band2 band3 vint vmid vprop vpref run ib_ring
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* integrate the supply's frequency change into cycles, zero at the operating point
bdev vss count i = 1e-9*{k_mhz_per_v}*1e6*(v(vdda, vss) - {vdd})
ccount count vss 1e-9
rcount count vss 1e15

* drive the two antiphase taps through 1 ohm
bph0 ph0_src vss v = 0.9 + 0.9*sin(2*pi*({f0_mhz}*1e6*time + v(count)))
rph0 ph0_src ph0 1
bph4 ph4_src vss v = 0.9 - 0.9*sin(2*pi*({f0_mhz}*1e6*time + v(count)))
rph4 ph4_src ph4 1
rph1 ph1 vss 1k
rph2 ph2 vss 1k
rph3 ph3 vss 1k
rph5 ph5 vss 1k
rph6 ph6 vss 1k
rph7 ph7 vss 1k
.ends hasp_ring

.subckt hasp_pump_p vdda vss up upb dn dnb gp0 gp1 gp2 pp_en ref_lost ib_pp vprop vpref
rrest vprop vpref 1k
.ends hasp_pump_p

.subckt hasp_pump_i vdda vss up upb dn dnb gi0 gi1 gi2 cal cal_up cal_dn preset pi_en
+ ref_lost ib_pi vmid vint band0 band1 band2 band3 ib_cal
rhold vint vmid 1k
.ends hasp_pump_i
