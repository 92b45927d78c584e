v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -600 -220 0 0 {name=p3 lab=ib_ring}
C {devices/opin.sym} -600 -180 0 0 {name=p4 lab=ib_pp}
C {devices/opin.sym} -600 -140 0 0 {name=p5 lab=ib_pi}
C {devices/opin.sym} -600 -100 0 0 {name=p6 lab=vmid}
C {devices/opin.sym} -600 -60 0 0 {name=p7 lab=vpref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {unit 10 uA, long L: mirror accuracy} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -200 0 0 {name=M4 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 -230 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 270 -170 0 1 {name=l6 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l7 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 270 -200 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {1:1 with M3} 290 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=2 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {K = 4, sets delta Vgs} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l13 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 270 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 230 0 0 0 {name=l15 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 270 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {unit diode, long L: low offset} 290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 200 0 0 {name=R1 L=3.95 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l17 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 0 230 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {12.4k: 10 uA core current} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M5 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l21 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l23 sig_type=std_logic lab=vdda}
T {weak pull-up, about 1 uA} 640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M6 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l24 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 620 30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 620 0 0 1 {name=l27 sig_type=std_logic lab=vss}
T {copy of M1, 10 uA overrides M5} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 0 0 0 {name=M7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -30 0 1 {name=l28 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 870 30 0 1 {name=l29 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 830 0 0 0 {name=l30 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 870 0 0 1 {name=l31 sig_type=std_logic lab=vss}
T {kick pg to ng, off when running} 890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M8 L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 530 0 1 {name=l33 sig_type=std_logic lab=ib_ring}
C {devices/lab_pin.sym} -20 500 0 0 {name=l34 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 500 0 1 {name=l35 sig_type=std_logic lab=vdda}
T {2x unit: 20 uA} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 500 0 0 {name=M9 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 470 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 270 530 0 1 {name=l37 sig_type=std_logic lab=ib_pp}
C {devices/lab_pin.sym} 230 500 0 0 {name=l38 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 270 500 0 1 {name=l39 sig_type=std_logic lab=vdda}
T {1x unit: 10 uA} 290 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 500 0 0 {name=M10 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 520 530 0 1 {name=l41 sig_type=std_logic lab=ib_pi}
C {devices/lab_pin.sym} 480 500 0 0 {name=l42 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 520 500 0 1 {name=l43 sig_type=std_logic lab=vdda}
T {1x unit: 10 uA} 540 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 800 0 0 {name=R2 L=9.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 0 830 0 1 {name=l45 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -20 800 0 0 {name=l46 sig_type=std_logic lab=vss}
T {equal pair, 30k: 15k source for pump return} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 900 0 0 {name=R3 L=9.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l47 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 0 930 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 900 0 0 {name=l49 sig_type=std_logic lab=vss}
T {same as R2} 40 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 850 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 250 820 0 1 {name=l50 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 250 880 0 1 {name=l51 sig_type=std_logic lab=vss}
T {2 x 1.85 pF decoupling} 290 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 800 0 0 {name=R4 L=9.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 770 0 1 {name=l52 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 600 830 0 1 {name=l53 sig_type=std_logic lab=vpref}
C {devices/lab_pin.sym} 580 800 0 0 {name=l54 sig_type=std_logic lab=vss}
T {equal pair, 30k: 15k source for pump return} 640 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 900 0 0 {name=R5 L=9.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 870 0 1 {name=l55 sig_type=std_logic lab=vpref}
C {devices/lab_pin.sym} 600 930 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 900 0 0 {name=l57 sig_type=std_logic lab=vss}
T {same as R4} 640 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 850 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 850 820 0 1 {name=l58 sig_type=std_logic lab=vpref}
C {devices/lab_pin.sym} 850 880 0 1 {name=l59 sig_type=std_logic lab=vss}
T {2 x 1.85 pF, takes pump return} 890 830 0 0 0.2 0.2 {}
T {wire loads from floorplan.md, 0.2 fF/um} 1200 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1200 0 0 {name=Cw_pg value=12f}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l60 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l61 sig_type=std_logic lab=vss}
T {60 um} 1215 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 1350 1200 0 0 {name=Cw_ng value=8f}
C {devices/lab_pin.sym} 1350 1170 0 1 {name=l62 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1350 1230 0 1 {name=l63 sig_type=std_logic lab=vss}
T {40 um} 1365 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 1200 0 0 {name=Cw_nr value=2f}
C {devices/lab_pin.sym} 1500 1170 0 1 {name=l64 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1500 1230 0 1 {name=l65 sig_type=std_logic lab=vss}
T {10 um} 1515 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 1650 1200 0 0 {name=Cw_st value=2f}
C {devices/lab_pin.sym} 1650 1170 0 1 {name=l66 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1650 1230 0 1 {name=l67 sig_type=std_logic lab=vss}
T {10 um} 1665 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 1800 1200 0 0 {name=Cw_ib_ring value=6f}
C {devices/lab_pin.sym} 1800 1170 0 1 {name=l68 sig_type=std_logic lab=ib_ring}
C {devices/lab_pin.sym} 1800 1230 0 1 {name=l69 sig_type=std_logic lab=vss}
T {30 um} 1815 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 1950 1200 0 0 {name=Cw_ib_pp value=6f}
C {devices/lab_pin.sym} 1950 1170 0 1 {name=l70 sig_type=std_logic lab=ib_pp}
C {devices/lab_pin.sym} 1950 1230 0 1 {name=l71 sig_type=std_logic lab=vss}
T {30 um} 1965 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 2100 1200 0 0 {name=Cw_ib_pi value=6f}
C {devices/lab_pin.sym} 2100 1170 0 1 {name=l72 sig_type=std_logic lab=ib_pi}
C {devices/lab_pin.sym} 2100 1230 0 1 {name=l73 sig_type=std_logic lab=vss}
T {30 um} 2115 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 2250 1200 0 0 {name=Cw_vmid value=5f}
C {devices/lab_pin.sym} 2250 1170 0 1 {name=l74 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 2250 1230 0 1 {name=l75 sig_type=std_logic lab=vss}
T {25 um} 2265 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 2400 1200 0 0 {name=Cw_vpref value=5f}
C {devices/lab_pin.sym} 2400 1170 0 1 {name=l76 sig_type=std_logic lab=vpref}
C {devices/lab_pin.sym} 2400 1230 0 1 {name=l77 sig_type=std_logic lab=vss}
T {25 um} 2415 1240 0 0 0.15 0.15 {}
