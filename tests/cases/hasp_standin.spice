* hasp stand-in with a ring of set frequencies, for the startpoint bench tests

* The ring runs at early_mhz until 45 ns and at late_mhz after, from .param values the test sets.
.subckt hasp vdda vddd vss fs band0 band1 band2 band3 swap div2
+ gp0 gp1 gp2 gi0 gi1 gi2 pd_en pp_en pi_en cal cal_up cal_dn preset run
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 clk_ref fb wide ref_lost clk_pre

* drive the two antiphase taps through 1 ohm, with the phase in cycles
bph0 ph0_src vss v = 0.9 + 0.9*sin(2*pi*({early_mhz}*1e6*min(time, 45e-9) + {late_mhz}*1e6*max(time - 45e-9, 0)))
rph0 ph0_src ph0 1
bph4 ph4_src vss v = 0.9 - 0.9*sin(2*pi*({early_mhz}*1e6*min(time, 45e-9) + {late_mhz}*1e6*max(time - 45e-9, 0)))
rph4 ph4_src ph4 1

* hold the other nodes that the bench sets
rph1 ph1 vss 1k
rph2 ph2 vss 1k
rph3 ph3 vss 1k
rph5 ph5 vss 1k
rph6 ph6 vss 1k
rph7 ph7 vss 1k
rvint vint vss 1k
.ends hasp
