v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hasp_pump_p: proportional pump, gears x1 to x32, 1 kohm and 2 pF to vpref} -100 -560 0 0 0.4 0.4 {}
T {The mirrors stay biased while the pump is off, so the first pulse after on rises is full. Both steering pairs dump into vpref while off.} -100 -500 0 0 0.2 0.2 {}
T {Gear codes 6 and 7 give x64 and x128. The gear logic never selects them.} -100 -460 0 0 0.2 0.2 {}
C {devices/iopin.sym} -100 -300 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -100 500 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 3000 -100 0 0 {name=p3 lab=up}
C {devices/ipin.sym} 3420 -100 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} 4300 -100 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} 3820 -100 0 0 {name=p6 lab=dnb}
C {devices/ipin.sym} 340 300 0 0 {name=p7 lab=gp0}
C {devices/ipin.sym} 780 -100 0 0 {name=p8 lab=gp1}
C {devices/ipin.sym} 1300 150 0 0 {name=p9 lab=gp2}
C {devices/ipin.sym} 4800 -70 0 0 {name=p10 lab=pp_en}
C {devices/ipin.sym} 5060 -100 0 0 {name=p11 lab=ref_lost}
C {devices/ipin.sym} 0 340 0 0 {name=p12 lab=ib_pp}
C {devices/iopin.sym} 2800 100 0 0 {name=p13 lab=vprop}
C {devices/iopin.sym} 2800 0 0 0 {name=p14 lab=vpref}
N -100 -300 5500 -300 {lab=vdda}
N -100 500 5500 500 {lab=vss}

T {gp0 stage, x1 or x2} 0 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=M1 L=2 W=0.995 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M1: 5 units, trimmed on the drawn ring for a 2.0 ps step, takes ib_pp} 130 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M2: 1 unit, 2 uA fixed} 290 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=M3 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M3: 1 unit, 2 uA more at gp0} 480 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M4: minimum, 2 uA switch} 480 310 0 0 0.15 0.15 {}
N 0 340 80 340 {lab=ib_pp}
N 80 340 120 340 {lab=ib_pp}
N 120 340 120 370 {lab=ib_pp}
N 80 400 80 340 {lab=ib_pp}
N 80 400 80 460 {lab=ib_pp}
N 80 460 400 460 {lab=ib_pp}
N 240 400 240 460 {lab=ib_pp}
N 400 400 400 460 {lab=ib_pp}
N 120 430 120 500 {lab=vss}
N 120 400 150 400 {lab=vss}
N 150 400 150 500 {lab=vss}
N 280 430 280 500 {lab=vss}
N 280 400 310 400 {lab=vss}
N 310 400 310 500 {lab=vss}
N 440 430 440 500 {lab=vss}
N 440 400 470 400 {lab=vss}
N 470 400 470 500 {lab=vss}
N 440 300 470 300 {lab=vss}
N 470 300 470 400 {lab=vss}
N 440 330 440 370 {lab=gear_a_switched}
N 280 370 280 240 {lab=gear_p}
N 280 240 440 240 {lab=gear_p}
N 440 240 440 270 {lab=gear_p}
N 440 240 520 240 {lab=gear_p}
C {devices/lab_pin.sym} 520 240 0 1 {name=l1 sig_type=std_logic lab=gear_p}
N 340 300 400 300 {lab=gp0}
C {devices/capa.sym} 40 370 0 0 {name=Cw_ib_pp value=8f}
C {devices/lab_pin.sym} 40 400 0 0 {name=l2 sig_type=std_logic lab=vss}
T {40 um} 0 300 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 270 0 0 {name=Cw_gear_p value=6f}
C {devices/lab_pin.sym} 500 300 0 1 {name=l3 sig_type=std_logic lab=vss}
T {30 um} 510 250 0 0 0.15 0.15 {}

T {gp1 stage, x1 or x4 by the diode size} 600 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=M5 L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {M5: 1 unit diode, fixed} 600 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -200 0 0 {name=M6 L=2 W=3 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {M6: 3 units, diode x4 while gp1 = 0} 760 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -100 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M7: minimum, 3 uA switch} 900 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=M8 L=2 W=3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {M8: 4 units, 2 to 16 uA} 1060 -210 0 0 0.15 0.15 {}
N 720 -230 720 -300 {lab=vdda}
N 720 -200 750 -200 {lab=vdda}
N 750 -200 750 -300 {lab=vdda}
N 880 -230 880 -300 {lab=vdda}
N 880 -200 910 -200 {lab=vdda}
N 910 -200 910 -300 {lab=vdda}
N 1020 -230 1020 -300 {lab=vdda}
N 1020 -200 1050 -200 {lab=vdda}
N 1050 -200 1050 -300 {lab=vdda}
C {devices/lab_pin.sym} 880 -100 0 1 {name=l4 sig_type=std_logic lab=vdda}
N 600 -140 680 -140 {lab=gear_p}
C {devices/lab_pin.sym} 600 -140 0 0 {name=l5 sig_type=std_logic lab=gear_p}
N 680 -140 720 -140 {lab=gear_p}
N 720 -170 720 -140 {lab=gear_p}
N 720 -140 720 -40 {lab=gear_p}
N 720 -40 880 -40 {lab=gear_p}
N 880 -70 880 -40 {lab=gear_p}
N 680 -200 680 -140 {lab=gear_p}
N 680 -200 680 -260 {lab=gear_p}
N 680 -260 980 -260 {lab=gear_p}
N 840 -200 840 -260 {lab=gear_p}
N 980 -200 980 -260 {lab=gear_p}
N 880 -170 880 -130 {lab=gear_p_switched}
N 780 -100 840 -100 {lab=gp1}

T {gp2 stage, x1 or x16 by the diode size} 960 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=M9 L=0.5 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {M9: lvt, sets the cascode gate} 820 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=M10 L=2 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M10: 2 units diode, fixed} 840 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 350 0 0 {name=M11 L=2 W=1 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M11: 30 units, diode x16 while gp2 = 0} 1220 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 250 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M12: 16 uA switch} 1220 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 150 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M13: minimum, static} 1420 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 250 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M14: minimum, static} 1420 290 0 0 0.15 0.15 {}
N 1020 -170 1020 70 {lab=nb_cascode}
N 980 100 980 40 {lab=nb_cascode}
N 980 40 1020 40 {lab=nb_cascode}
N 940 40 980 40 {lab=nb_cascode}
C {devices/lab_pin.sym} 940 40 0 0 {name=l6 sig_type=std_logic lab=nb_cascode}
N 1020 0 1080 0 {lab=nb_cascode}
C {devices/capa.sym} 1080 30 0 0 {name=Cw_nb_cascode value=4f}
C {devices/lab_pin.sym} 1080 60 0 1 {name=l7 sig_type=std_logic lab=vss}
T {20 um} 1090 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l8 sig_type=std_logic lab=vss}
N 1020 130 1020 220 {lab=nb}
N 980 250 980 190 {lab=nb}
N 980 190 1020 190 {lab=nb}
N 1020 160 1180 160 {lab=nb}
N 1180 160 1180 220 {lab=nb}
N 1180 160 1260 160 {lab=nb}
C {devices/lab_pin.sym} 1260 160 0 1 {name=l9 sig_type=std_logic lab=nb}
C {devices/capa.sym} 1240 190 0 0 {name=Cw_nb value=12f}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l10 sig_type=std_logic lab=vss}
T {60 um} 1200 130 0 0 0.15 0.15 {}
N 1140 350 1100 350 {lab=nb}
N 1100 350 1100 160 {lab=nb}
N 1020 280 1020 500 {lab=vss}
N 1020 250 1050 250 {lab=vss}
N 1050 250 1050 500 {lab=vss}
N 1180 280 1180 320 {lab=nb_switched}
N 1180 380 1180 500 {lab=vss}
N 1180 250 1210 250 {lab=vss}
N 1210 250 1210 500 {lab=vss}
N 1180 350 1210 350 {lab=vss}
N 1380 120 1380 -300 {lab=vdda}
N 1380 150 1410 150 {lab=vdda}
N 1410 150 1410 -300 {lab=vdda}
N 1380 280 1380 500 {lab=vss}
N 1380 250 1410 250 {lab=vss}
N 1410 250 1410 500 {lab=vss}
N 1300 150 1340 150 {lab=gp2}
N 1340 150 1340 250 {lab=gp2}
N 1380 180 1380 220 {lab=gp2_off}
N 1380 200 1460 200 {lab=gp2_off}
N 1460 200 1460 420 {lab=gp2_off}
N 1460 420 1120 420 {lab=gp2_off}
N 1120 420 1120 250 {lab=gp2_off}
N 1120 250 1140 250 {lab=gp2_off}
N 1460 200 1490 200 {lab=gp2_off}
C {devices/capa.sym} 1490 230 0 0 {name=Cw_gp2_off value=1f}
C {devices/lab_pin.sym} 1490 260 0 1 {name=l11 sig_type=std_logic lab=vss}
T {5 um} 1500 180 0 0 0.15 0.15 {}

T {source reference, 1/4 of the source} 1600 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -200 0 0 {name=M17 L=2 W=6 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {M17: 8 units, 1/4 of the source} 1760 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 300 0 0 {name=M16 L=0.5 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {M16: lvt cascode, leg Vds equals the diode} 1760 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=M15 L=2 W=1 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M15: 32 units, 1/4 of the sink} 1760 430 0 0 0.15 0.15 {}
N 1720 -230 1720 -300 {lab=vdda}
N 1720 -200 1750 -200 {lab=vdda}
N 1750 -200 1750 -300 {lab=vdda}
N 1720 -170 1720 270 {lab=pb}
N 1680 -200 1680 -140 {lab=pb}
N 1680 -140 1720 -140 {lab=pb}
N 1600 -140 1680 -140 {lab=pb}
C {devices/lab_pin.sym} 1600 -140 0 0 {name=l12 sig_type=std_logic lab=pb}
N 1720 0 1800 0 {lab=pb}
C {devices/capa.sym} 1800 30 0 0 {name=Cw_pb value=12f}
C {devices/lab_pin.sym} 1800 60 0 1 {name=l13 sig_type=std_logic lab=vss}
T {60 um} 1810 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l14 sig_type=std_logic lab=nb_cascode}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l15 sig_type=std_logic lab=nb}
N 1720 330 1720 370 {lab=pb_stack}
N 1720 350 1800 350 {lab=pb_stack}
C {devices/capa.sym} 1800 380 0 0 {name=Cw_pb_stack value=2f}
C {devices/lab_pin.sym} 1800 410 0 1 {name=l16 sig_type=std_logic lab=vss}
T {10 um} 1810 330 0 0 0.15 0.15 {}
N 1720 430 1720 500 {lab=vss}
N 1720 400 1750 400 {lab=vss}
N 1750 400 1750 500 {lab=vss}
N 1720 300 1750 300 {lab=vss}
N 1750 300 1750 400 {lab=vss}

T {steered source and sink, filter zero} 2000 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -200 0 0 {name=M18 L=2 W=6 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {M18: 32 units, 8 to 256 uA} 2160 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -60 0 0 {name=M19 L=0.15 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M19: wide, little drop at 256 uA} 1920 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -60 0 0 {name=M20 L=0.15 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M20: same as M19} 2340 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=M21 L=0.15 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M21: wide, little drop at 256 uA} 1920 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 160 0 0 {name=M22 L=0.15 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M22: same as M21} 2340 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 330 0 0 {name=M23 L=2 W=1 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M23: 128 units, 8 to 256 uA} 2160 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2600 50 2 0 {name=R1 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
T {R1: 1 kohm, zero of the loop} 2560 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 50 2 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=2 spiceprefix=X}
T {C1: 2 x 1 pF, tau 2 ns with R1} 2560 160 0 0 0.15 0.15 {}
N 2120 -230 2120 -300 {lab=vdda}
N 2120 -200 2150 -200 {lab=vdda}
N 2150 -200 2150 -300 {lab=vdda}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l17 sig_type=std_logic lab=pb}
N 2120 -170 2120 -90 {lab=up_source}
N 2120 -130 2400 -130 {lab=up_source}
N 2320 -130 2320 -90 {lab=up_source}
C {devices/capa.sym} 2400 -100 0 0 {name=Cw_up_source value=4f}
C {devices/lab_pin.sym} 2400 -70 0 1 {name=l18 sig_type=std_logic lab=vss}
T {20 um} 2410 -160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2080 -60 0 0 {name=l19 sig_type=std_logic lab=up_gate}
C {devices/lab_pin.sym} 2280 -60 0 0 {name=l20 sig_type=std_logic lab=up_dump}
C {devices/lab_pin.sym} 2120 -60 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2320 -60 0 1 {name=l22 sig_type=std_logic lab=vdda}
N 2120 -30 2120 130 {lab=vprop}
N 2320 -30 2320 130 {lab=vpref}
N 2120 100 2800 100 {lab=vprop}
N 2320 0 2800 0 {lab=vpref}
C {devices/lab_pin.sym} 2080 160 0 0 {name=l23 sig_type=std_logic lab=down_gate}
C {devices/lab_pin.sym} 2280 160 0 0 {name=l24 sig_type=std_logic lab=down_dump}
C {devices/lab_pin.sym} 2120 160 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 160 0 1 {name=l26 sig_type=std_logic lab=vss}
N 2120 190 2120 300 {lab=down_sink}
N 2120 240 2400 240 {lab=down_sink}
N 2320 240 2320 190 {lab=down_sink}
C {devices/capa.sym} 2400 270 0 0 {name=Cw_down_sink value=4f}
C {devices/lab_pin.sym} 2400 300 0 1 {name=l27 sig_type=std_logic lab=vss}
T {20 um} 2410 210 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2080 330 0 0 {name=l28 sig_type=std_logic lab=nb}
N 2120 360 2120 500 {lab=vss}
N 2120 330 2150 330 {lab=vss}
N 2150 330 2150 500 {lab=vss}
N 2600 0 2600 20 {lab=vpref}
N 2600 80 2600 100 {lab=vprop}
C {devices/lab_pin.sym} 2620 50 0 1 {name=l29 sig_type=std_logic lab=vss}
N 2700 0 2700 20 {lab=vpref}
N 2700 80 2700 100 {lab=vprop}
C {devices/capa.sym} 2760 130 0 0 {name=Cw_vprop value=8f}
C {devices/lab_pin.sym} 2760 160 0 1 {name=l30 sig_type=std_logic lab=vss}
T {40 um} 2770 110 0 0 0.15 0.15 {}
C {devices/capa.sym} 2760 30 0 0 {name=Cw_vpref value=10f}
C {devices/lab_pin.sym} 2760 60 0 1 {name=l31 sig_type=std_logic lab=vss}
T {50 um} 2770 -30 0 0 0.15 0.15 {}

T {steering drivers, NAND for up_gate and down_dump, NOR for up_dump and down_gate} 3000 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -200 0 0 {name=M24 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M24: drives 16 um of switch} 3000 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -200 0 0 {name=M25 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M25: drives 16 um of switch} 3200 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=M26 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M26: stack 2x, 16 um of switch} 3150 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 120 0 0 {name=M27 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M27: stack 2x, 16 um of switch} 3170 130 0 0 0.15 0.15 {}
N 3120 -230 3120 -300 {lab=vdda}
N 3120 -200 3150 -200 {lab=vdda}
N 3150 -200 3150 -300 {lab=vdda}
N 3260 -230 3260 -300 {lab=vdda}
N 3260 -200 3290 -200 {lab=vdda}
N 3290 -200 3290 -300 {lab=vdda}
N 3000 -100 3080 -100 {lab=up}
N 3080 -200 3080 0 {lab=up}
C {devices/lab_pin.sym} 3220 -200 0 0 {name=l32 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 3080 120 0 0 {name=l33 sig_type=std_logic lab=on}
N 3120 -170 3120 -30 {lab=up_gate}
N 3260 -170 3260 -100 {lab=up_gate}
N 3260 -100 3120 -100 {lab=up_gate}
N 3260 -100 3340 -100 {lab=up_gate}
C {devices/lab_pin.sym} 3340 -100 0 1 {name=l34 sig_type=std_logic lab=up_gate}
C {devices/capa.sym} 3320 -70 0 0 {name=Cw_up_gate value=3f}
C {devices/lab_pin.sym} 3320 -40 0 1 {name=l35 sig_type=std_logic lab=vss}
T {15 um} 3330 -130 0 0 0.15 0.15 {}
N 3120 30 3120 90 {lab=up_gate_n1}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l36 sig_type=std_logic lab=vss}
N 3120 150 3120 500 {lab=vss}
N 3120 120 3150 120 {lab=vss}
N 3150 120 3150 500 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -200 0 0 {name=M28 L=0.15 W=5.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M28: stack 2x, 16 um of switch} 3420 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -100 0 0 {name=M29 L=0.15 W=5.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M29: stack 2x, 16 um of switch} 3560 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 60 0 0 {name=M30 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M30: drives 16 um of switch} 3400 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 60 0 0 {name=M31 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M31: drives 16 um of switch} 3600 150 0 0 0.15 0.15 {}
N 3520 -230 3520 -300 {lab=vdda}
N 3520 -200 3550 -200 {lab=vdda}
N 3550 -200 3550 -300 {lab=vdda}
N 3520 -170 3520 -130 {lab=up_dump_p1}
C {devices/lab_pin.sym} 3520 -100 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3480 -200 0 0 {name=l38 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 3480 60 0 0 {name=l39 sig_type=std_logic lab=off}
N 3420 -100 3480 -100 {lab=upb}
C {devices/lab_pin.sym} 3620 60 0 0 {name=l40 sig_type=std_logic lab=upb}
N 3520 -70 3520 30 {lab=up_dump}
N 3520 0 3660 0 {lab=up_dump}
N 3660 0 3660 30 {lab=up_dump}
N 3660 0 3740 0 {lab=up_dump}
C {devices/lab_pin.sym} 3740 0 0 1 {name=l41 sig_type=std_logic lab=up_dump}
C {devices/capa.sym} 3710 30 0 0 {name=Cw_up_dump value=3f}
C {devices/lab_pin.sym} 3710 60 0 1 {name=l42 sig_type=std_logic lab=vss}
T {15 um} 3720 -30 0 0 0.15 0.15 {}
N 3520 90 3520 500 {lab=vss}
N 3520 60 3550 60 {lab=vss}
N 3550 60 3550 500 {lab=vss}
N 3660 90 3660 500 {lab=vss}
N 3660 60 3690 60 {lab=vss}
N 3690 60 3690 500 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -200 0 0 {name=M32 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M32: stack 2x, 8 um of switch} 3820 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -100 0 0 {name=M33 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M33: stack 2x, 8 um of switch} 3960 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 60 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M34: drives 8 um of switch} 3800 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4040 60 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M35: drives 8 um of switch} 4000 150 0 0 0.15 0.15 {}
N 3920 -230 3920 -300 {lab=vdda}
N 3920 -200 3950 -200 {lab=vdda}
N 3950 -200 3950 -300 {lab=vdda}
N 3920 -170 3920 -130 {lab=down_gate_p1}
C {devices/lab_pin.sym} 3920 -100 0 1 {name=l43 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3880 -200 0 0 {name=l44 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 3880 60 0 0 {name=l45 sig_type=std_logic lab=off}
N 3820 -100 3880 -100 {lab=dnb}
C {devices/lab_pin.sym} 4020 60 0 0 {name=l46 sig_type=std_logic lab=dnb}
N 3920 -70 3920 30 {lab=down_gate}
N 3920 0 4060 0 {lab=down_gate}
N 4060 0 4060 30 {lab=down_gate}
N 4060 0 4140 0 {lab=down_gate}
C {devices/lab_pin.sym} 4140 0 0 1 {name=l47 sig_type=std_logic lab=down_gate}
C {devices/capa.sym} 4110 30 0 0 {name=Cw_down_gate value=3f}
C {devices/lab_pin.sym} 4110 60 0 1 {name=l48 sig_type=std_logic lab=vss}
T {15 um} 4120 -30 0 0 0.15 0.15 {}
N 3920 90 3920 500 {lab=vss}
N 3920 60 3950 60 {lab=vss}
N 3950 60 3950 500 {lab=vss}
N 4060 90 4060 500 {lab=vss}
N 4060 60 4090 60 {lab=vss}
N 4090 60 4090 500 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -200 0 0 {name=M36 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M36: drives 8 um of switch} 4300 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4540 -200 0 0 {name=M37 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M37: drives 8 um of switch} 4500 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=M38 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M38: stack 2x, 8 um of switch} 4450 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 120 0 0 {name=M39 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M39: stack 2x, 8 um of switch} 4470 130 0 0 0.15 0.15 {}
N 4420 -230 4420 -300 {lab=vdda}
N 4420 -200 4450 -200 {lab=vdda}
N 4450 -200 4450 -300 {lab=vdda}
N 4560 -230 4560 -300 {lab=vdda}
N 4560 -200 4590 -200 {lab=vdda}
N 4590 -200 4590 -300 {lab=vdda}
N 4300 -100 4380 -100 {lab=dn}
N 4380 -200 4380 0 {lab=dn}
C {devices/lab_pin.sym} 4520 -200 0 0 {name=l49 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 4380 120 0 0 {name=l50 sig_type=std_logic lab=on}
N 4420 -170 4420 -30 {lab=down_dump}
N 4560 -170 4560 -100 {lab=down_dump}
N 4560 -100 4420 -100 {lab=down_dump}
N 4560 -100 4640 -100 {lab=down_dump}
C {devices/lab_pin.sym} 4640 -100 0 1 {name=l51 sig_type=std_logic lab=down_dump}
C {devices/capa.sym} 4620 -70 0 0 {name=Cw_down_dump value=3f}
C {devices/lab_pin.sym} 4620 -40 0 1 {name=l52 sig_type=std_logic lab=vss}
T {15 um} 4630 -130 0 0 0.15 0.15 {}
N 4420 30 4420 90 {lab=down_dump_n1}
C {devices/lab_pin.sym} 4420 0 0 1 {name=l53 sig_type=std_logic lab=vss}
N 4420 150 4420 500 {lab=vss}
N 4420 120 4450 120 {lab=vss}
N 4450 120 4450 500 {lab=vss}

T {enable from pp_en and ref_lost} 4800 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -200 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M40: minimum, static} 4800 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 60 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M41: minimum, static} 4800 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -200 0 0 {name=M42 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M42: static, stack 2x} 5000 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -100 0 0 {name=M43 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M43: static, stack 2x} 5160 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 60 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M44: minimum, static} 5000 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5240 60 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M45: minimum, static} 5200 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -200 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M46: minimum, static} 5400 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 60 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M47: minimum, static} 5400 130 0 0 0.15 0.15 {}
N 4800 -70 4880 -70 {lab=pp_en}
N 4880 -200 4880 60 {lab=pp_en}
N 4920 -230 4920 -300 {lab=vdda}
N 4920 -200 4950 -200 {lab=vdda}
N 4950 -200 4950 -300 {lab=vdda}
N 4920 -170 4920 30 {lab=pp_off}
N 4920 90 4920 500 {lab=vss}
N 4920 60 4950 60 {lab=vss}
N 4950 60 4950 500 {lab=vss}
N 4920 -120 5040 -120 {lab=pp_off}
N 5040 -200 5040 60 {lab=pp_off}
N 5040 -200 5080 -200 {lab=pp_off}
N 5040 60 5080 60 {lab=pp_off}
C {devices/capa.sym} 4990 -90 0 0 {name=Cw_pp_off value=1f}
C {devices/lab_pin.sym} 4990 -60 0 1 {name=l54 sig_type=std_logic lab=vss}
T {5 um} 4960 -160 0 0 0.15 0.15 {}
N 5060 -100 5080 -100 {lab=ref_lost}
C {devices/lab_pin.sym} 5220 60 0 0 {name=l55 sig_type=std_logic lab=ref_lost}
N 5120 -230 5120 -300 {lab=vdda}
N 5120 -200 5150 -200 {lab=vdda}
N 5150 -200 5150 -300 {lab=vdda}
N 5120 -170 5120 -130 {lab=on_stack}
C {devices/lab_pin.sym} 5120 -100 0 1 {name=l56 sig_type=std_logic lab=vdda}
N 5120 -70 5120 30 {lab=on}
N 5120 0 5260 0 {lab=on}
N 5260 0 5260 30 {lab=on}
N 5260 0 5380 0 {lab=on}
N 5380 -200 5380 60 {lab=on}
N 5320 0 5320 -40 {lab=on}
C {devices/lab_pin.sym} 5320 -40 0 1 {name=l57 sig_type=std_logic lab=on}
C {devices/capa.sym} 5350 30 0 0 {name=Cw_on value=2f}
C {devices/lab_pin.sym} 5350 60 0 1 {name=l58 sig_type=std_logic lab=vss}
T {10 um} 5300 -80 0 0 0.15 0.15 {}
N 5120 90 5120 500 {lab=vss}
N 5120 60 5150 60 {lab=vss}
N 5150 60 5150 500 {lab=vss}
N 5260 90 5260 500 {lab=vss}
N 5260 60 5290 60 {lab=vss}
N 5290 60 5290 500 {lab=vss}
N 5420 -230 5420 -300 {lab=vdda}
N 5420 -200 5450 -200 {lab=vdda}
N 5450 -200 5450 -300 {lab=vdda}
N 5420 -170 5420 30 {lab=off}
N 5420 -70 5500 -70 {lab=off}
C {devices/lab_pin.sym} 5500 -70 0 1 {name=l59 sig_type=std_logic lab=off}
C {devices/capa.sym} 5470 -40 0 0 {name=Cw_off value=2f}
C {devices/lab_pin.sym} 5470 -10 0 1 {name=l60 sig_type=std_logic lab=vss}
T {10 um} 5480 -100 0 0 0.15 0.15 {}
N 5420 90 5420 500 {lab=vss}
N 5420 60 5450 60 {lab=vss}
N 5450 60 5450 500 {lab=vss}
C {devices/lab_wire.sym} 440 350 0 0 {name=l61 sig_type=std_logic lab=gear_a_switched}
C {devices/lab_wire.sym} 880 -150 0 0 {name=l62 sig_type=std_logic lab=gear_p_switched}
C {devices/lab_wire.sym} 1180 300 0 0 {name=l63 sig_type=std_logic lab=nb_switched}
C {devices/lab_wire.sym} 1460 300 0 0 {name=l64 sig_type=std_logic lab=gp2_off}
C {devices/lab_wire.sym} 1760 350 0 0 {name=l65 sig_type=std_logic lab=pb_stack}
C {devices/lab_wire.sym} 2220 -130 0 0 {name=l66 sig_type=std_logic lab=up_source}
C {devices/lab_wire.sym} 2220 240 0 0 {name=l67 sig_type=std_logic lab=down_sink}
C {devices/lab_wire.sym} 3120 60 0 0 {name=l68 sig_type=std_logic lab=up_gate_n1}
C {devices/lab_wire.sym} 3520 -150 0 0 {name=l69 sig_type=std_logic lab=up_dump_p1}
C {devices/lab_wire.sym} 3920 -150 0 0 {name=l70 sig_type=std_logic lab=down_gate_p1}
C {devices/lab_wire.sym} 4420 60 0 0 {name=l71 sig_type=std_logic lab=down_dump_n1}
C {devices/lab_wire.sym} 5020 -120 0 0 {name=l72 sig_type=std_logic lab=pp_off}
C {devices/lab_wire.sym} 5120 -150 0 0 {name=l73 sig_type=std_logic lab=on_stack}
