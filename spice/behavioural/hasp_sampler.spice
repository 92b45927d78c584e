* hasp_sampler behavioural view
.subckt hasp_sampler vdda vss fs inp inn alias

* input pair gate loads on the two taps
cinp inp vss 3f
cinn inn vss 3f

* sign of inp - inn as +-1 V
bcmp cmp vss v = tanh(200*v(inp,inn))

* the transistor view decides about 170 ps after the fs midpoint
bfs fsi vss v = v(fs,vss)
tfs fsi vss fsd vss z0=50 td=170p
rfs fsd vss 50

* master tracks while fs is low, slave copies while fs is high
bfsb fsb vss v = v(vdda,vss) - v(fsd,vss)
smas cmp mas fsb vss swclk
cmas mas vss 10f
bbuf mbuf vss v = v(mas,vss)
ssla mbuf sla fsd vss swclk
csla sla vss 10f

* output about 355 ps after fs, with edges of about 60 ps
bsbuf sbuf vss v = v(sla,vss)
tdl sbuf vss dl vss z0=50 td=140p
rdl dl vss 50
bout ob vss v = v(vdda,vss)*(1 + tanh(8*v(dl,vss)))/2
rout ob alias 5k
calias alias vss 5f
.model swclk sw vt=0.9 vh=0.05 ron=1k roff=1e12
.ends
