* hasp_outbuf behavioural view
.subckt hasp_outbuf vddd vss in out tap

* input load of the first inverter
cin in vss 3f

* threshold, 205 ps of delay, then a 500 ohm driver
bth th vss v = v(vddd,vss)*(1 + tanh(12*(v(in,vss) - v(vddd,vss)/2)))/2
tdl th vss dl vss z0=50 td=205p
rdl dl vss 50
bdrv dr vss v = v(vddd,vss)*(1 + tanh(12*(v(dl,vss) - v(vddd,vss)/2)))/2
rdrv dr out 500

* tap in phase with the input, 150 ps late through 5 kohm
ttap th vss tl vss z0=50 td=128p
rtl tl vss 50
btap tp vss v = v(vddd,vss)*(1 + tanh(12*(v(tl,vss) - v(vddd,vss)/2)))/2
rtap tp tap 5k
.ends
