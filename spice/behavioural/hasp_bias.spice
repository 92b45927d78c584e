* hasp_bias behavioural view
.subckt hasp_bias vdda vss ib_ring ib_pp ib_pi vmid vpref ib_cal

* source the currents once the supply is up
* The currents are held at nominal. In the transistor block ib_ring falls about 0.1 %/K, which holds the
* ring's frequency over temperature, and ib_pp and ib_pi blend a share of the ring reference with a share of
* the core current. ib_cal is a share of the core current less a share of the ring reference, so that it
* follows the integral MIM capacitor over the corners.
bring vdda ib_ring i = 20u*min(1, max(0, (v(vdda, vss) - 1.2)/0.3))*min(1, max(0, v(vdda, ib_ring)/0.2))
bpp vdda ib_pp i = 10u*min(1, max(0, (v(vdda, vss) - 1.2)/0.3))*min(1, max(0, v(vdda, ib_pp)/0.2))
bpi vdda ib_pi i = 10u*min(1, max(0, (v(vdda, vss) - 1.2)/0.3))*min(1, max(0, v(vdda, ib_pi)/0.2))
bcal vdda ib_cal i = 1.85u*min(1, max(0, (v(vdda, vss) - 1.2)/0.3))*min(1, max(0, v(vdda, ib_cal)/0.2))

* divide the supply for vmid and vpref
rmidtop vdda vmid 30k
rmidbot vmid vss 30k
cmid vmid vss 3.7p
rpreftop vdda vpref 30k
rprefbot vpref vss 30k
cpref vpref vss 3.7p
.ends hasp_bias
