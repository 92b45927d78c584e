* hasp_outbuf behavioural view
.subckt hasp_outbuf vddd vss in out

* input load of the first inverter
cin in vss 3f

* threshold, 190 ps of delay, then a 500 ohm driver
bth th vss v = v(vddd,vss)*(1 + tanh(12*(v(in,vss) - v(vddd,vss)/2)))/2
tdl th vss dl vss z0=50 td=190p
rdl dl vss 50
bdrv dr vss v = v(vddd,vss)*(1 + tanh(12*(v(dl,vss) - v(vddd,vss)/2)))/2
rdrv dr out 500
.ends
