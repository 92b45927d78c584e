* hasp_prescaler behavioural view
.subckt hasp_prescaler vddd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cal clk_pre

* input inverter gate loads, all on vddd
cph0 ph0 vss 2f
cph1 ph1 vss 2f
cph2 ph2 vss 2f
cph3 ph3 vss 2f
cph4 ph4 vss 2f
cph5 ph5 vss 2f
cph6 ph6 vss 2f
cph7 ph7 vss 2f

* divide ph2 by 16 in XSPICE
aadc [ph2] [dph2] adcb
adiv dph2 ddiv div16
adac [ddiv] [div] dacb
.model adcb adc_bridge(in_low=0.8 in_high=1.0)
.model div16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=10p fall_delay=10p)
.model dacb dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)

* cal gates the output to vddd levels
bout ob vss v = v(vddd,vss)*v(div)*(1 + tanh(20*(v(cal,vss) - v(vddd,vss)/2)))/2
rout ob clk_pre 200
.ends
