* hasp_pump_p behavioural view
.subckt hasp_pump_p vdda vss up upb dn dnb gp0 gp1 gp2 pp_en ref_lost ib_pp vprop vpref

* load the bias input like a diode, 0.75 V at 10 uA
rib ib_pp vss 75k

* read logic levels as smooth steps at half the supply
.func hi(x) {1/(1 + exp(-(x - 0.9)/0.04))}

* decode the gear and the enable
bgear gear vss v = pow(2, min(5, hi(v(gp0, vss)) + 2*hi(v(gp1, vss)) + 4*hi(v(gp2, vss))))
bon on vss v = hi(v(pp_en, vss))*(1 - hi(v(ref_lost, vss)))

* source on up and sink on dn, 8 uA a unit for 10 uA of bias
bpump vss vprop i = 0.8*v(ib_pp, vss)/75k*v(gear)*v(on)*(hi(v(up, vss)) - hi(v(dn, vss)))

* return through the filter to vpref
rf vprop vpref 1k
cf vprop vpref 2p
.ends hasp_pump_p
