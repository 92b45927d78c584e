* hasp_ring behavioural view
.subckt hasp_ring vdda vss band0 band1 band2 band3 vint vmid vprop vpref run ib_ring
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
.param kvco_i=2.434e+08 vsat=0.237 kp_rel=0.0594 amp_rate=2e9

* decode the band code and run with soft thresholds at half supply
bcode code vss v = {0.5*(1 + tanh(20*(v(band0, vss)/v(vdda, vss) - 0.5)))
+ + 1*(1 + tanh(20*(v(band1, vss)/v(vdda, vss) - 0.5)))
+ + 2*(1 + tanh(20*(v(band2, vss)/v(vdda, vss) - 0.5)))
+ + 4*(1 + tanh(20*(v(band3, vss)/v(vdda, vss) - 0.5)))}
brun enable vss v = {0.5*(1 + tanh(20*(v(run, vss)/v(vdda, vss) - 0.5)))}

* frequency in GHz: band table of the drawn ring at typical, vint = vmid, plus the two V-to-I inputs;
* the integral pair switches fully, so its share saturates at about vsat either side of vmid, and
* the proportional gain follows the band, so Kvco_p is kp_rel times the frequency
bband fband vss v = {v(enable, vss)*pwl(v(code, vss), 0, 0.1295, 1, 0.2029, 2, 0.2817, 3, 0.3635, 4, 0.4430, 5, 0.5218, 6, 0.5971, 7, 0.6688,
+ 8, 0.7328, 9, 0.7981, 10, 0.8597, 11, 0.9186, 12, 0.9736, 13, 1.0270, 14, 1.0770, 15, 1.1245)}
bfreq freq vss v = {max(0, v(fband, vss)*(1 + kp_rel*v(vprop, vpref))
+ + v(enable, vss)*1e-9*kvco_i*vsat*tanh(v(vint, vmid)/vsat))}

* quadrature oscillator with amplitude control; the decaying term starts it from rest
bx vss x i = {1e-12*(-6.283185e9*v(freq, vss)*v(y, vss)
+ + amp_rate*(1 - v(x, vss)**2 - v(y, vss)**2)*v(x, vss) + 1e9*exp(-time/1e-10))}
cx x vss 1p
by vss y i = {1e-12*(6.283185e9*v(freq, vss)*v(x, vss)
+ + amp_rate*(1 - v(x, vss)**2 - v(y, vss)**2)*v(y, vss))}
cy y vss 1p

* eight phases, ph(k) lagging ph0 by k/8 of a period
bph0 out0 vss v = {0.5*v(vdda, vss)*(1 + tanh(4*(1.000000*v(y, vss) - (0.000000)*v(x, vss))/sqrt(v(x, vss)**2 + v(y, vss)**2 + 1e-6)))}
rph0 out0 ph0 100
bph1 out1 vss v = {0.5*v(vdda, vss)*(1 + tanh(4*(0.707107*v(y, vss) - (0.707107)*v(x, vss))/sqrt(v(x, vss)**2 + v(y, vss)**2 + 1e-6)))}
rph1 out1 ph1 100
bph2 out2 vss v = {0.5*v(vdda, vss)*(1 + tanh(4*(0.000000*v(y, vss) - (1.000000)*v(x, vss))/sqrt(v(x, vss)**2 + v(y, vss)**2 + 1e-6)))}
rph2 out2 ph2 100
bph3 out3 vss v = {0.5*v(vdda, vss)*(1 + tanh(4*(-0.707107*v(y, vss) - (0.707107)*v(x, vss))/sqrt(v(x, vss)**2 + v(y, vss)**2 + 1e-6)))}
rph3 out3 ph3 100
bph4 out4 vss v = {0.5*v(vdda, vss)*(1 + tanh(4*(-1.000000*v(y, vss) - (0.000000)*v(x, vss))/sqrt(v(x, vss)**2 + v(y, vss)**2 + 1e-6)))}
rph4 out4 ph4 100
bph5 out5 vss v = {0.5*v(vdda, vss)*(1 + tanh(4*(-0.707107*v(y, vss) - (-0.707107)*v(x, vss))/sqrt(v(x, vss)**2 + v(y, vss)**2 + 1e-6)))}
rph5 out5 ph5 100
bph6 out6 vss v = {0.5*v(vdda, vss)*(1 + tanh(4*(-0.000000*v(y, vss) - (-1.000000)*v(x, vss))/sqrt(v(x, vss)**2 + v(y, vss)**2 + 1e-6)))}
rph6 out6 ph6 100
bph7 out7 vss v = {0.5*v(vdda, vss)*(1 + tanh(4*(0.707107*v(y, vss) - (-0.707107)*v(x, vss))/sqrt(v(x, vss)**2 + v(y, vss)**2 + 1e-6)))}
rph7 out7 ph7 100

* supply current and the bias input
bsupply vdda vss i = {v(enable, vss)*(0.0004593 + 0.001937*v(freq, vss))/v(vdda, vss)}
rbias ib_ring vss 35k
.ends
