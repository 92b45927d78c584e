* hasp_prescaler behavioural view
.subckt hasp_prescaler vddd vss in cal clk_pre

* input inverter gate load on the tap
cin in vss 2f

* divide the tap by 16 in XSPICE
aadc [in] [din] adcb
adiv din ddiv div16
adac [ddiv] [div] dacb
.model adcb adc_bridge(in_low=0.8 in_high=1.0)
.model div16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=10p fall_delay=10p)
.model dacb dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)

* cal gates the output to vddd levels
bout ob vss v = v(vddd,vss)*v(div)*(1 + tanh(20*(v(cal,vss) - v(vddd,vss)/2)))/2
rout ob clk_pre 200
.ends
