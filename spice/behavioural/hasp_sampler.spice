* hasp_sampler behavioural view
.subckt hasp_sampler vdda vss fs ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 alias

* input pair and dummy gate loads
cph0 ph0 vss 3f
cph1 ph1 vss 3f
cph2 ph2 vss 3f
cph3 ph3 vss 3f
cph4 ph4 vss 3f
cph5 ph5 vss 3f
cph6 ph6 vss 3f
cph7 ph7 vss 3f

* sign of ph0 - ph4 as +-1 V
bcmp cmp vss v = tanh(200*v(ph0,ph4))

* the transistor view decides about 195 ps after the fs midpoint
bfs fsi vss v = v(fs,vss)
tfs fsi vss fsd vss z0=50 td=195p
rfs fsd vss 50

* master tracks while fs is low, slave copies while fs is high
bfsb fsb vss v = v(vdda,vss) - v(fsd,vss)
smas cmp mas fsb vss swclk
cmas mas vss 10f
bbuf mbuf vss v = v(mas,vss)
ssla mbuf sla fsd vss swclk
csla sla vss 10f

* output 380 ps after fs, with edges of about 60 ps
bsbuf sbuf vss v = v(sla,vss)
tdl sbuf vss dl vss z0=50 td=140p
rdl dl vss 50
bout ob vss v = v(vdda,vss)*(1 + tanh(8*v(dl,vss)))/2
rout ob alias 5k
calias alias vss 5f
.model swclk sw vt=0.9 vh=0.05 ron=1k roff=1e12
.ends
