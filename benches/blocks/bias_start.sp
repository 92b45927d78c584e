hasp_bias bench: start-up on a 1 us supply ramp
.options method=trap
.csparam vsup={vdd}

* ramp the supply through the pad and grid resistance
vsupply vsrc 0 pwl(0 0 100n 0 1.1u {vdd})
rsupply vsrc vdda 2
vss vss 0 0

xbias vdda vss ib_ring ib_pp ib_pi vmid vpref ib_cal hasp_bias

* simulation temperature as a voltage, for the ring reference's nominal
btemperature temperature 0 v=temper

* load each output with a consumer diode behind an ammeter
vam_ring ib_ring d_ring 0
xd_ring d_ring d_ring vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=2 m=2
vam_pp ib_pp d_pp 0
xd_pp d_pp d_pp vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=1 m=1
vam_pi ib_pi d_pi 0
xd_pi d_pi d_pi vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 mult=1 m=1
vam_cal ib_cal d_cal 0
xd_cal d_cal d_cal vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 mult=3 m=3

.control
set num_threads=1
tran 1n 10u 0 5n

* read currents and references after the ramp
meas tran i_ring avg i(vam_ring) from=9u to=10u
meas tran i_pp avg i(vam_pp) from=9u to=10u
meas tran i_pi avg i(vam_pi) from=9u to=10u
meas tran i_cal avg i(vam_cal) from=9u to=10u
meas tran vmid_v avg v(vmid) from=9u to=10u
meas tran vpref_v avg v(vpref) from=9u to=10u
meas tran vdda_v avg v(vdda) from=9u to=10u
meas tran t_start when i(vam_pp)=8e-6 rise=1
meas tran i_supply avg i(vsupply) from=9u to=10u

* judge start-up against 20 % of nominal
* ib_ring falls with temperature to hold the ring (21.2 uA at -40 C to 18.0 uA at 105 C at typical),
* so its nominal here is that law at the run's temperature.
meas tran temp_c avg v(temperature) from=9u to=10u
let ib_ring_ua = i_ring*1e6
let ib_pp_ua = i_pp*1e6
let ib_pi_ua = i_pi*1e6
let ib_cal_ua = i_cal*1e6
let ring_nominal_ua = 20 - 0.02*(temp_c - 27)
let err_ring = abs(ib_ring_ua/ring_nominal_ua - 1)
let err_pp = abs(ib_pp_ua/10 - 1)
let err_pi = abs(ib_pi_ua/10 - 1)
let started = 0
if err_ring < 0.2 & err_pp < 0.2 & err_pi < 0.2
  let started = 1
end
let vmid_err_pct = 100*(vmid_v/(vdda_v/2) - 1)
let vpref_err_pct = 100*(vpref_v/(vdda_v/2) - 1)
let t_start_us = t_start*1e6
let supply_ua = -i_supply*1e6
echo "bias: currents settled, reading them"
print ib_ring_ua ring_nominal_ua ib_pp_ua ib_pi_ua ib_cal_ua
print vmid_v vpref_v vmid_err_pct vpref_err_pct
print t_start_us supply_ua
print started
.endc
.end
