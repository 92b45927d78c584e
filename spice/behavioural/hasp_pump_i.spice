* hasp_pump_i behavioural view
.subckt hasp_pump_i vdda vss up upb dn dnb gi0 gi1 gi2 cal cal_up cal_dn preset pi_en ref_lost ib_pi vmid vint
+ band0 band1 band2 band3 ib_cal
.param unit=75n cal_weight=1.3u cint=40p ron_preset=10k edge=0.05 knee=0.08

* bias diodes, 0.5 V at 10 uA and at 1.85 uA, currents scale with them
rbias ib_pi vss 50k
rcalbias ib_cal vss 270k

* logic levels as smooth 0 to 1
bok ok vss v = {0.5*(1 - tanh((v(ref_lost,vss) - v(vdda,vss)/2)/edge))}
bup up_on vss v = {0.5*(1 + tanh((v(up,vss) - v(vdda,vss)/2)/edge))*v(ok,vss)}
bdn down_on vss v = {0.5*(1 + tanh((v(dn,vss) - v(vdda,vss)/2)/edge))*v(ok,vss)}
bhold hold vss v = {1 - (1 - 0.5*(1 + tanh((v(pi_en,vss) - v(vdda,vss)/2)/edge))*v(ok,vss))
+ *(1 - v(cal_up_on,vss))*(1 - v(cal_down_on,vss))}
bcal cal_on vss v = {0.5*(1 + tanh((v(cal,vss) - v(vdda,vss)/2)/edge))*v(ok,vss)}
bcu cal_up_on vss v = {0.5*(1 + tanh((v(cal_up,vss) - v(vdda,vss)/2)/edge))*v(cal_on,vss)}
bcd cal_down_on vss v = {0.5*(1 + tanh((v(cal_dn,vss) - v(vdda,vss)/2)/edge))*v(cal_on,vss)}
bpre preset_on vss v = {0.5*(1 + tanh((v(preset,vss) - v(vdda,vss)/2)/edge))}

* gear 2^code from the three code bits
bcode gear vss v = {exp(0.693147*(0.5*(1 + tanh((v(gi0,vss) - v(vdda,vss)/2)/edge))
+ + 2*0.5*(1 + tanh((v(gi1,vss) - v(vdda,vss)/2)/edge))
+ + 4*0.5*(1 + tanh((v(gi2,vss) - v(vdda,vss)/2)/edge))))}

* calibration weights: one fixed and the band code
bweight weight vss v = {1 + 0.5*(1 + tanh((v(band0,vss) - v(vdda,vss)/2)/edge))
+ + 2*0.5*(1 + tanh((v(band1,vss) - v(vdda,vss)/2)/edge))
+ + 4*0.5*(1 + tanh((v(band2,vss) - v(vdda,vss)/2)/edge))
+ + 8*0.5*(1 + tanh((v(band3,vss) - v(vdda,vss)/2)/edge))}

* compliance knees near each rail
bknee_up knee_up vss v = {1 - exp(-max(v(vdda,vint), 0)/knee)}
bknee_dn knee_dn vss v = {1 - exp(-max(v(vint,vss), 0)/knee)}

* pump and calibration currents through the hold switch
bpump vss vint i = {v(hold,vss)*(v(ib_pi,vss)/0.5*unit*v(gear,vss)*(v(up_on,vss)*v(knee_up,vss) - v(down_on,vss)*v(knee_dn,vss))
+ + v(ib_cal,vss)/0.5*cal_weight*v(weight,vss)*(v(cal_up_on,vss)*v(knee_up,vss) - v(cal_down_on,vss)*v(knee_dn,vss)))}

* preset switch and integral capacitor, split between the rails as vmid is
bpreset vint vmid i = {v(preset_on,vss)*v(vint,vmid)/ron_preset}
cint_low vint vss {cint/2}
cint_high vint vdda {cint/2}
* keeps the node defined when the hold and preset are both open
rfloor vint vss 1e13
.ends hasp_pump_i
