v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hasp_bias: beta multiplier, temperature-held ring reference, pump mirror and vdda/2 dividers} -120 -400 0 0 0.5 0.5 {}
T {Wire loads are estimated from the cell's floorplan sketch. Every transistor carries the kit's junction areas.} -120 -340 0 0 0.25 0.25 {}
C {devices/iopin.sym} -120 -110 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -120 660 0 1 {name=p2 lab=vss}
N -120 -110 3100 -110 {}
N -120 660 3200 660 {}
T {beta multiplier core} -40 -220 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 0 0 1 {name=M4 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 480 0 1 {name=M1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=M2 L=2 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 320 600 0 0 {name=R1 L=3.95 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -60 2 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
N 20 -110 20 -30 {}
N 320 -110 320 -30 {}
N 200 -110 200 -90 {}
N 200 -30 200 0 {}
N 20 30 20 450 {}
N 320 30 320 450 {}
N 20 510 20 660 {}
N 320 510 320 570 {}
N 320 630 320 660 {}
N 60 0 280 0 {}
N 60 480 280 480 {}
N 320 180 200 180 {}
N 200 180 200 0 {}
N 20 300 100 300 {}
N 100 300 100 480 {}
C {devices/lab_pin.sym} 200 180 0 0 {name=l1 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 100 300 0 1 {name=l3 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 480 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 320 480 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 600 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 570 0 1 {name=l79 sig_type=std_logic lab=nr}
T {1:1 with M3} -330 -25 0 0 0.2 0.2 {}
T {unit diode, long L: low offset} -330 455 0 0 0.2 0.2 {}
T {unit 10 uA, long L: mirror accuracy} 400 -55 0 0 0.2 0.2 {}
T {K = 4, sets delta Vgs} 400 495 0 0 0.2 0.2 {}
T {12.4k: 10 uA core current} 100 620 0 0 0.2 0.2 {}
T {2 x 1.85 pF: steadies the core gate} 220 -80 0 0 0.2 0.2 {}
T {start-up} 560 -220 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=M6 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 120 0 0 {name=M7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -110 620 -30 {}
N 620 30 620 210 {}
N 620 270 620 660 {}
N 620 120 740 120 {}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 240 0 0 {name=l15 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 780 90 0 1 {name=l16 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 780 150 0 1 {name=l17 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 620 0 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 620 240 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 120 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 120 0 0 {name=l80 sig_type=std_logic lab=st}
T {weak pull-up, about 1 uA} 640 -55 0 0 0.2 0.2 {}
T {copy of M1, 10 uA overrides M5} 640 255 0 0 0.2 0.2 {}
T {kick pg to ng, off when running} 800 135 0 0 0.2 0.2 {}
T {ring reference} 960 -220 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M11 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 360 0 1 {name=M12 L=0.5 W=32 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 0 0 1 {name=M14 L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 360 0 0 {name=M13 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 600 0 0 {name=R6 L=53.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M15 L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 0 0 0 {name=M8 L=2 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1020 -110 1020 -30 {}
N 1320 -110 1320 -30 {}
N 1620 -110 1620 -30 {}
N 1780 -110 1780 -30 {}
N 1020 30 1020 330 {}
N 1020 390 1020 660 {}
N 1320 30 1320 330 {}
N 1320 390 1320 570 {}
N 1320 630 1320 660 {}
N 1360 0 1580 0 {}
N 1320 180 1460 180 {}
N 1460 180 1460 0 {}
N 1620 30 1620 220 {}
N 1620 220 1700 220 {}
N 1780 30 1780 120 {}
N 1780 120 1620 120 {}
N 1020 200 1200 200 {}
N 1200 200 1200 360 {}
N 1200 360 1280 360 {}
N 1060 360 1060 480 {}
N 1060 480 1320 480 {}
C {devices/opin.sym} 1700 220 0 0 {name=p3 lab=ib_ring}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l22 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1320 360 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l30 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1200 200 0 1 {name=l81 sig_type=std_logic lab=vgs_d}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l82 sig_type=std_logic lab=vgs_g}
C {devices/lab_pin.sym} 1460 180 0 1 {name=l83 sig_type=std_logic lab=ctat}
T {unit 10 uA PTAT into M12} 1050 -55 0 0 0.2 0.2 {}
T {W/L 256, weak inversion: Vgs -0.67 mV/K} 1080 410 0 0 0.2 0.2 {}
T {CTAT diode, about 17 uA} 1100 65 0 0 0.2 0.2 {}
T {follower, lvt for headroom at 1.71 V} 1340 385 0 0 0.2 0.2 {}
T {28k, tc +0.05 %/K adds to CTAT} 1340 585 0 0 0.2 0.2 {}
T {1:1 with M14} 1640 -55 0 0 0.2 0.2 {}
T {PTAT share 3 uA: sets the drift balance of the corners} 1640 -150 0 0 0.2 0.2 {}
T {pump mirror} 1960 -220 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M9 L=2 W=4.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 0 0 0 {name=M18 L=2 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 0 0 0 {name=M10 L=2 W=4.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 0 0 0 {name=M19 L=2 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2020 -110 2020 -30 {}
N 2160 -110 2160 -30 {}
N 2400 -110 2400 -30 {}
N 2540 -110 2540 -30 {}
N 2020 30 2020 220 {}
N 2160 30 2160 220 {}
N 2020 220 2240 220 {}
N 2400 30 2400 220 {}
N 2540 30 2540 220 {}
N 2400 220 2620 220 {}
C {devices/opin.sym} 2240 220 0 0 {name=p4 lab=ib_pp}
C {devices/opin.sym} 2620 220 0 0 {name=p5 lab=ib_pi}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l34 sig_type=std_logic lab=ctat}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l33 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2160 0 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l87 sig_type=std_logic lab=ctat}
C {devices/lab_pin.sym} 2400 0 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l88 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l38 sig_type=std_logic lab=vdda}
T {ctat and PTAT shares weighted so the x1 step holds over corners} 1960 -180 0 0 0.2 0.2 {}
T {4.7 uA, falling share} 2040 -55 0 0 0.2 0.2 {}
T {5.3 uA, PTAT share} 2180 -85 0 0 0.2 0.2 {}
T {4.7 uA, falling share} 2420 -55 0 0 0.2 0.2 {}
T {5.3 uA, PTAT share} 2560 -85 0 0 0.2 0.2 {}
T {vmid and vpref dividers} 2720 -220 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2800 0 0 0 {name=R2 L=9.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2800 120 0 0 {name=R3 L=9.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 120 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3100 0 0 0 {name=R4 L=9.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3100 120 0 0 {name=R5 L=9.5 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 120 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
N 2800 -110 2800 -30 {}
N 2800 30 2800 90 {}
N 2800 60 2900 60 {}
N 2900 60 2900 90 {}
N 2900 60 2980 60 {}
N 2800 150 2800 660 {}
N 2900 150 2900 660 {}
N 3100 -110 3100 -30 {}
N 3100 30 3100 90 {}
N 3100 60 3200 60 {}
N 3200 60 3200 90 {}
N 3200 60 3280 60 {}
N 3100 150 3100 660 {}
N 3200 150 3200 660 {}
C {devices/opin.sym} 2980 60 0 0 {name=p6 lab=vmid}
C {devices/opin.sym} 3280 60 0 0 {name=p7 lab=vpref}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 120 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3080 120 0 0 {name=l42 sig_type=std_logic lab=vss}
T {equal pair, 30k: 15k source for pump return} 2820 -55 0 0 0.2 0.2 {}
T {same as R2} 2720 175 0 0 0.2 0.2 {}
T {2 x 1.85 pF decoupling} 2920 175 0 0 0.2 0.2 {}
T {equal pair, 30k: 15k source for pump return} 3120 -85 0 0 0.2 0.2 {}
T {same as R4} 3020 175 0 0 0.2 0.2 {}
T {2 x 1.85 pF, takes pump return} 3220 175 0 0 0.2 0.2 {}
T {wire loads from floorplan.md, delete once drawn} 3400 -220 0 0 0.35 0.35 {}
C {devices/capa.sym} 3440 0 0 0 {name=Cw_pg value=17f}
C {devices/lab_pin.sym} 3440 -30 0 1 {name=l43 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 3440 30 0 1 {name=l44 sig_type=std_logic lab=vss}
T {85 um} 3470 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 240 0 0 {name=Cw_ng value=6f}
C {devices/lab_pin.sym} 3440 210 0 1 {name=l47 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 3440 270 0 1 {name=l48 sig_type=std_logic lab=vss}
T {30 um} 3470 230 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 360 0 0 {name=Cw_nr value=2f}
C {devices/lab_pin.sym} 3440 330 0 1 {name=l49 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 3440 390 0 1 {name=l50 sig_type=std_logic lab=vss}
T {10 um} 3470 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 480 0 0 {name=Cw_st value=2f}
C {devices/lab_pin.sym} 3440 450 0 1 {name=l51 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 3440 510 0 1 {name=l52 sig_type=std_logic lab=vss}
T {10 um} 3470 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 600 0 0 {name=Cw_vgs_d value=3f}
C {devices/lab_pin.sym} 3440 570 0 1 {name=l53 sig_type=std_logic lab=vgs_d}
C {devices/lab_pin.sym} 3440 630 0 1 {name=l54 sig_type=std_logic lab=vss}
T {15 um} 3470 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 3640 0 0 0 {name=Cw_vgs_g value=4f}
C {devices/lab_pin.sym} 3640 -30 0 1 {name=l55 sig_type=std_logic lab=vgs_g}
C {devices/lab_pin.sym} 3640 30 0 1 {name=l56 sig_type=std_logic lab=vss}
T {20 um} 3670 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3640 120 0 0 {name=Cw_ctat value=9f}
C {devices/lab_pin.sym} 3640 90 0 1 {name=l57 sig_type=std_logic lab=ctat}
C {devices/lab_pin.sym} 3640 150 0 1 {name=l58 sig_type=std_logic lab=vss}
T {45 um} 3670 110 0 0 0.2 0.2 {}
C {devices/capa.sym} 3640 600 0 0 {name=Cw_ib_ring value=6f}
C {devices/lab_pin.sym} 3640 570 0 1 {name=l65 sig_type=std_logic lab=ib_ring}
C {devices/lab_pin.sym} 3640 630 0 1 {name=l66 sig_type=std_logic lab=vss}
T {30 um} 3670 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 3840 0 0 0 {name=Cw_ib_pp value=6f}
C {devices/lab_pin.sym} 3840 -30 0 1 {name=l67 sig_type=std_logic lab=ib_pp}
C {devices/lab_pin.sym} 3840 30 0 1 {name=l68 sig_type=std_logic lab=vss}
T {30 um} 3870 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3840 120 0 0 {name=Cw_ib_pi value=6f}
C {devices/lab_pin.sym} 3840 90 0 1 {name=l69 sig_type=std_logic lab=ib_pi}
C {devices/lab_pin.sym} 3840 150 0 1 {name=l70 sig_type=std_logic lab=vss}
T {30 um} 3870 110 0 0 0.2 0.2 {}
C {devices/capa.sym} 3840 240 0 0 {name=Cw_vmid value=5f}
C {devices/lab_pin.sym} 3840 210 0 1 {name=l71 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 3840 270 0 1 {name=l72 sig_type=std_logic lab=vss}
T {25 um} 3870 230 0 0 0.2 0.2 {}
C {devices/capa.sym} 3840 360 0 0 {name=Cw_vpref value=5f}
C {devices/lab_pin.sym} 3840 330 0 1 {name=l73 sig_type=std_logic lab=vpref}
C {devices/lab_pin.sym} 3840 390 0 1 {name=l74 sig_type=std_logic lab=vss}
T {25 um} 3870 350 0 0 0.2 0.2 {}
T {calibration reference} 4200 -220 0 0 0.35 0.35 {}
T {PTAT share less 0.36 of a falling share, so the leg follows the MIM capacitor over the corners} 4200 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 0 0 0 {name=M20 L=2 W=1.91 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4320 -30 0 1 {name=l89 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4320 30 0 1 {name=l90 sig_type=std_logic lab=ib_cal}
C {devices/lab_pin.sym} 4320 0 0 1 {name=l91 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l92 sig_type=std_logic lab=pg}
T {2.8 uA PTAT share, 0.45 of M19, for the V-to-I's full-switching gain} 4340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 0 0 0 {name=M21 L=2 W=0.69 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 -30 0 1 {name=l93 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4620 30 0 1 {name=l94 sig_type=std_logic lab=cal_sub}
C {devices/lab_pin.sym} 4620 0 0 1 {name=l95 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l96 sig_type=std_logic lab=ctat}
T {0.16 of M10: 1 uA falling} 4640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 300 0 0 {name=M22 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 270 0 1 {name=l97 sig_type=std_logic lab=cal_sub}
C {devices/lab_pin.sym} 4620 330 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4620 300 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4580 300 0 0 {name=l100 sig_type=std_logic lab=cal_sub}
T {diode, long L: mirror accuracy} 4640 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 300 0 0 {name=M23 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 270 0 1 {name=l101 sig_type=std_logic lab=ib_cal}
C {devices/lab_pin.sym} 4320 330 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4320 300 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4280 300 0 0 {name=l104 sig_type=std_logic lab=cal_sub}
T {1:1 with M22, takes the share off} 4340 340 0 0 0.15 0.15 {}
C {devices/opin.sym} 4900 100 0 0 {name=p8 lab=ib_cal}
C {devices/lab_pin.sym} 4900 100 0 1 {name=l105 sig_type=std_logic lab=ib_cal}
C {devices/capa.sym} 5100 100 0 0 {name=Cw_ib_cal value=6f}
C {devices/lab_pin.sym} 5100 70 0 1 {name=l106 sig_type=std_logic lab=ib_cal}
C {devices/lab_pin.sym} 5100 130 0 1 {name=l107 sig_type=std_logic lab=vss}
T {30 um} 5130 90 0 0 0.15 0.15 {}
C {devices/capa.sym} 5100 300 0 0 {name=Cw_cal_sub value=2f}
C {devices/lab_pin.sym} 5100 270 0 1 {name=l108 sig_type=std_logic lab=cal_sub}
C {devices/lab_pin.sym} 5100 330 0 1 {name=l109 sig_type=std_logic lab=vss}
T {10 um} 5130 290 0 0 0.15 0.15 {}
