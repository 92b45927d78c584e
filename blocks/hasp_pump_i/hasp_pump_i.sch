v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hasp_pump_i: integral pump with replica buffer, gears x1 to x128, calibration leg, guarded hold and preset, vint on 40 pF split between vdda and vss} -600 -300 0 0 0.4 0.4 {}
T {Cw_ capacitors are estimated wire loads from floorplan.md, removed once the block is drawn.} -600 -240 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=dnb}
C {devices/ipin.sym} -600 240 0 0 {name=p7 lab=gi0}
C {devices/ipin.sym} -600 280 0 0 {name=p8 lab=gi1}
C {devices/ipin.sym} -600 320 0 0 {name=p9 lab=gi2}
C {devices/ipin.sym} -600 360 0 0 {name=p10 lab=cal}
C {devices/ipin.sym} -600 400 0 0 {name=p11 lab=cal_up}
C {devices/ipin.sym} -600 440 0 0 {name=p12 lab=cal_dn}
C {devices/ipin.sym} -600 480 0 0 {name=p13 lab=preset}
C {devices/ipin.sym} -600 520 0 0 {name=p14 lab=pi_en}
C {devices/ipin.sym} -600 560 0 0 {name=p15 lab=ref_lost}
C {devices/ipin.sym} -600 600 0 0 {name=p16 lab=ib_pi}
C {devices/ipin.sym} -600 640 0 0 {name=p17 lab=vmid}
C {devices/iopin.sym} -600 680 0 0 {name=p18 lab=vint}

T {bias input: buffer tail and calibration sources} 0 -80 0 0 0.25 0.25 {}
N 0 0 800 0 {lab=vdda}
N 0 600 800 600 {lab=vss}
C {devices/lab_pin.sym} 0 0 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 0 600 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 1 {name=M3 L=4 W=4 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {10 units at 1 uA} -70 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 100 0 0 {name=M6 L=4 W=4 nf=1 mult=200 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {200 units: 20 uA} 360 110 0 0 0.15 0.15 {}
N 80 0 80 100 {lab=vdda}
N 80 130 80 160 {lab=pbias}
N 80 160 140 160 {lab=pbias}
N 140 100 140 160 {lab=pbias}
N 120 100 300 100 {lab=pbias}
C {devices/lab_pin.sym} 140 160 0 1 {name=l3 sig_type=std_logic lab=pbias}
N 340 0 340 100 {lab=vdda}
N 340 130 340 180 {lab=cal_up_leg}
C {devices/lab_pin.sym} 340 180 0 1 {name=l4 sig_type=std_logic lab=cal_up_leg}
C {sky130_fd_pr/nfet_01v8.sym} 60 500 0 0 {name=M2 L=5 W=1.5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 units: 1 uA to the pmos diode} 90 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 500 0 0 {name=M1 L=5 W=1.5 nf=1 mult=100 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {100 units: 10 uA in} 310 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=M4 L=1 W=10 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {30 uA tail: sources 12.8 uA} 530 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 500 0 0 {name=M5 L=5 W=1.5 nf=1 mult=200 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {200 units: 20 uA} 750 540 0 0 0.15 0.15 {}
N 80 160 80 470 {lab=pbias}
N 80 500 80 600 {lab=vss}
N 40 420 700 420 {lab=ib_pi}
C {devices/lab_pin.sym} 40 420 0 0 {name=l5 sig_type=std_logic lab=ib_pi}
N 40 420 40 500 {lab=ib_pi}
N 260 420 260 500 {lab=ib_pi}
N 300 420 300 470 {lab=ib_pi}
N 300 500 300 600 {lab=vss}
N 480 420 480 500 {lab=ib_pi}
N 520 500 520 600 {lab=vss}
N 520 470 580 470 {lab=buffer_tail}
C {devices/lab_pin.sym} 580 470 0 1 {name=l6 sig_type=std_logic lab=buffer_tail}
N 700 420 700 500 {lab=ib_pi}
N 740 500 740 600 {lab=vss}
N 740 470 780 470 {lab=cal_down_leg}
C {devices/lab_pin.sym} 780 470 0 1 {name=l7 sig_type=std_logic lab=cal_down_leg}

T {gears: gi0 sets x1 or x2, gi1 x1 or x4, gi2 x1 or x16} 1000 -80 0 0 0.25 0.25 {}
N 1000 0 2000 0 {lab=vdda}
N 1000 600 2000 600 {lab=vss}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l8 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 1 {name=M10 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1 unit diode, fixed} 920 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=M11 L=4 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {3 units: diode x4 while gi1 = 0} 1340 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 230 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {min: 0.15 uA switch} 1370 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 100 0 0 {name=M13 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1 unit: 25 to 200 nA} 1600 90 0 0 0.15 0.15 {}
N 1080 0 1080 100 {lab=vdda}
N 1080 130 1080 160 {lab=gear_p}
N 1080 160 1140 160 {lab=gear_p}
N 1140 100 1140 160 {lab=gear_p}
N 1120 100 1280 100 {lab=gear_p}
N 1140 160 1540 160 {lab=gear_p}
N 1540 100 1540 160 {lab=gear_p}
C {devices/lab_pin.sym} 1200 160 0 1 {name=l10 sig_type=std_logic lab=gear_p}
N 1320 0 1320 100 {lab=vdda}
N 1320 130 1320 200 {lab=gear_p_switched}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l11 sig_type=std_logic lab=gear_p_switched}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l12 sig_type=std_logic lab=gi1}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l13 sig_type=std_logic lab=vdda}
N 1320 260 1320 290 {lab=gear_p}
N 1080 290 1320 290 {lab=gear_p}
N 1080 160 1080 470 {lab=gear_p}
C {sky130_fd_pr/nfet_01v8.sym} 1060 500 0 0 {name=M7 L=5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 unit: 0.1 uA fixed} 1090 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1040 500 0 0 {name=l14 sig_type=std_logic lab=ib_pi}
N 1080 500 1080 600 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min: 0.1 uA switch} 1300 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 500 0 0 {name=M8 L=5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 unit: 0.1 uA more at gi0} 1270 540 0 0 0.15 0.15 {}
N 1080 340 1260 340 {lab=gear_p}
N 1260 340 1260 370 {lab=gear_p}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l15 sig_type=std_logic lab=gi0}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l16 sig_type=std_logic lab=vss}
N 1260 430 1260 470 {lab=gear_a_switched}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l17 sig_type=std_logic lab=gear_a_switched}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l18 sig_type=std_logic lab=ib_pi}
N 1260 500 1260 600 {lab=vss}
N 1580 0 1580 100 {lab=vdda}
N 1580 130 1580 270 {lab=down_cascode}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l19 sig_type=std_logic lab=down_cascode}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 300 0 0 {name=M14 L=0.5 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt: sets the cascode gate} 1420 320 0 0 0.15 0.15 {}
N 1540 240 1580 240 {lab=down_cascode}
N 1540 240 1540 300 {lab=down_cascode}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l20 sig_type=std_logic lab=vss}
N 1580 330 1580 470 {lab=down_bias}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l21 sig_type=std_logic lab=down_bias}
C {sky130_fd_pr/nfet_01v8.sym} 1560 500 0 0 {name=M15 L=5 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 units diode, fixed} 1420 540 0 0 0.15 0.15 {}
N 1540 440 1580 440 {lab=down_bias}
N 1540 440 1540 500 {lab=down_bias}
N 1580 500 1580 600 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min: 0.2 uA switch} 1740 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=M16 L=5 W=1.5 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {30 units: diode x16 while gi2 = 0} 1730 540 0 0 0.15 0.15 {}
N 1580 360 1720 360 {lab=down_bias}
N 1720 360 1720 370 {lab=down_bias}
N 1580 440 1680 440 {lab=down_bias}
N 1680 440 1680 500 {lab=down_bias}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l22 sig_type=std_logic lab=vss}
N 1720 430 1720 470 {lab=down_bias_switched}
C {devices/lab_pin.sym} 1720 450 0 1 {name=l23 sig_type=std_logic lab=down_bias_switched}
N 1720 500 1720 600 {lab=vss}
N 1680 380 1900 380 {lab=gi2_off}
N 1680 380 1680 400 {lab=gi2_off}
C {devices/lab_pin.sym} 1800 380 0 1 {name=l24 sig_type=std_logic lab=gi2_off}
C {sky130_fd_pr/pfet_01v8.sym} 1880 300 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 420 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter: static, min size} 1920 350 0 0 0.15 0.15 {}
N 1900 0 1900 300 {lab=vdda}
N 1900 330 1900 390 {lab=gi2_off}
N 1900 420 1900 600 {lab=vss}
N 1860 300 1860 420 {lab=gi2}
C {devices/lab_pin.sym} 1860 360 0 0 {name=l25 sig_type=std_logic lab=gi2}

T {source reference: 1/4 of the output source} 2200 -80 0 0 0.25 0.25 {}
N 2200 0 2500 0 {lab=vdda}
N 2200 600 2500 600 {lab=vss}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l26 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2200 600 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2320 100 0 1 {name=M23 L=4 W=4 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {32 units: 1/4 of the source} 2380 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 200 0 0 {name=M22 L=0.5 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt cascode on vmid: Vsd as the source} 2380 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 320 0 0 {name=M21 L=0.5 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt cascode: leg Vds equals the diode} 2380 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 500 0 0 {name=M20 L=5 W=1.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {32 units: 1/4 of the sink} 2330 510 0 0 0.15 0.15 {}
N 2300 0 2300 100 {lab=vdda}
N 2300 130 2300 170 {lab=up_bias_drain}
C {devices/lab_pin.sym} 2300 150 0 1 {name=l28 sig_type=std_logic lab=up_bias_drain}
C {devices/lab_pin.sym} 2260 200 0 0 {name=l29 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 2300 200 0 1 {name=l30 sig_type=std_logic lab=vdda}
N 2300 230 2300 290 {lab=up_bias}
N 2340 100 2360 100 {lab=up_bias}
N 2360 100 2360 260 {lab=up_bias}
N 2300 260 2440 260 {lab=up_bias}
C {devices/lab_pin.sym} 2440 260 0 1 {name=l31 sig_type=std_logic lab=up_bias}
C {devices/lab_pin.sym} 2260 320 0 0 {name=l32 sig_type=std_logic lab=down_cascode}
C {devices/lab_pin.sym} 2300 320 0 1 {name=l33 sig_type=std_logic lab=vss}
N 2300 350 2300 470 {lab=up_stack}
C {devices/lab_pin.sym} 2300 410 0 1 {name=l34 sig_type=std_logic lab=up_stack}
C {devices/lab_pin.sym} 2260 500 0 0 {name=l35 sig_type=std_logic lab=down_bias}
N 2300 500 2300 600 {lab=vss}

T {output source and sink, steered to vint or to the replica} 2600 -80 0 0 0.25 0.25 {}
N 2600 0 3000 0 {lab=vdda}
N 2600 900 3000 900 {lab=vss}
C {devices/lab_pin.sym} 2600 0 0 0 {name=l36 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2600 900 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2780 100 0 0 {name=M24 L=4 W=4 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {128 units: 0.1 to 12.8 uA} 2840 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 200 0 0 {name=M25 L=0.5 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt cascode on vmid: hides the source drain} 2840 190 0 0 0.15 0.15 {}
N 2800 0 2800 100 {lab=vdda}
C {devices/lab_pin.sym} 2760 100 0 0 {name=l38 sig_type=std_logic lab=up_bias}
N 2800 130 2800 170 {lab=up_drain}
C {devices/lab_pin.sym} 2800 150 0 1 {name=l39 sig_type=std_logic lab=up_drain}
C {devices/lab_pin.sym} 2760 200 0 0 {name=l40 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 2800 200 0 1 {name=l41 sig_type=std_logic lab=vdda}
N 2800 230 2800 260 {lab=up_sum}
N 2700 260 2900 260 {lab=up_sum}
C {devices/lab_pin.sym} 2860 260 0 1 {name=l42 sig_type=std_logic lab=up_sum}
N 2700 260 2700 290 {lab=up_sum}
N 2900 260 2900 290 {lab=up_sum}
C {sky130_fd_pr/pfet_01v8.sym} 2680 320 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {steer: min L, little charge} 2715 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 320 0 1 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {steer: same as its pair} 2935 360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2660 320 0 0 {name=l43 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 2700 320 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2940 320 0 1 {name=l45 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2900 320 0 0 {name=l46 sig_type=std_logic lab=vdda}
N 2700 350 2700 550 {lab=pump_out}
C {devices/lab_pin.sym} 2700 450 0 0 {name=l47 sig_type=std_logic lab=pump_out}
N 2900 350 2900 550 {lab=replica}
C {devices/lab_pin.sym} 2900 450 0 1 {name=l48 sig_type=std_logic lab=replica}
C {sky130_fd_pr/nfet_01v8.sym} 2680 580 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {steer: min L, little charge} 2715 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 580 0 1 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {steer: same as its pair} 2935 510 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2660 580 0 0 {name=l49 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2700 580 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2940 580 0 1 {name=l51 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 2900 580 0 0 {name=l52 sig_type=std_logic lab=vss}
N 2700 610 2700 640 {lab=down_sum}
N 2900 610 2900 640 {lab=down_sum}
N 2700 640 2900 640 {lab=down_sum}
C {devices/lab_pin.sym} 2860 640 0 1 {name=l53 sig_type=std_logic lab=down_sum}
N 2800 640 2800 670 {lab=down_sum}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 700 0 0 {name=M30 L=0.5 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt cascode: hides the sink drain} 2840 710 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2760 700 0 0 {name=l54 sig_type=std_logic lab=down_cascode}
C {devices/lab_pin.sym} 2800 700 0 1 {name=l55 sig_type=std_logic lab=vss}
N 2800 730 2800 770 {lab=down_drain}
C {devices/lab_pin.sym} 2800 750 0 1 {name=l56 sig_type=std_logic lab=down_drain}
C {sky130_fd_pr/nfet_01v8.sym} 2780 800 0 0 {name=M31 L=5 W=1.5 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {128 units: 0.1 to 12.8 uA} 2840 810 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2760 800 0 0 {name=l57 sig_type=std_logic lab=down_bias}
N 2800 800 2800 900 {lab=vss}

T {hold switch with its guard, preset} 3200 -80 0 0 0.25 0.25 {}
T {pi_en and ref_lost only open the hold switch, so the mirrors stay biased} 3200 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 200 0 0 {name=M52 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2 um: 12.8 uA to 1.2 V} 3360 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 360 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet: charge balance} 3360 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 560 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {guard: pump side to replica} 3360 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 720 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {guard: pump side to replica} 3360 750 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l58 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 3320 200 0 1 {name=l59 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3280 360 0 0 {name=l60 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 3320 360 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 560 0 0 {name=l62 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 3320 560 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3280 720 0 0 {name=l64 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 3320 720 0 1 {name=l65 sig_type=std_logic lab=vss}
N 3320 140 3320 170 {lab=pump_out}
N 3200 140 3320 140 {lab=pump_out}
N 3200 140 3200 780 {lab=pump_out}
N 3200 420 3320 420 {lab=pump_out}
N 3320 390 3320 420 {lab=pump_out}
N 3200 500 3320 500 {lab=pump_out}
N 3320 500 3320 530 {lab=pump_out}
N 3200 780 3320 780 {lab=pump_out}
N 3320 750 3320 780 {lab=pump_out}
C {devices/lab_pin.sym} 3200 300 0 0 {name=l66 sig_type=std_logic lab=pump_out}
N 3320 230 3320 330 {lab=vint}
N 3320 280 3600 280 {lab=vint}
C {devices/lab_pin.sym} 3600 280 0 1 {name=l67 sig_type=std_logic lab=vint}
N 3320 590 3320 690 {lab=replica}
N 3320 640 3440 640 {lab=replica}
C {devices/lab_pin.sym} 3440 640 0 1 {name=l68 sig_type=std_logic lab=replica}
C {sky130_fd_pr/nfet_01v8.sym} 3500 360 0 0 {name=M64 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=0.5: low leak when open} 3560 390 0 0 0.15 0.15 {}
N 3520 280 3520 330 {lab=vint}
C {devices/lab_pin.sym} 3480 360 0 0 {name=l69 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 3520 360 0 1 {name=l70 sig_type=std_logic lab=vss}
N 3520 390 3520 420 {lab=vmid}
C {devices/lab_pin.sym} 3520 420 0 1 {name=l71 sig_type=std_logic lab=vmid}

T {hold gating} 3800 -80 0 0 0.25 0.25 {}
T {static gates, min size} 3800 -40 0 0 0.15 0.15 {}
N 3800 0 4500 0 {lab=vdda}
N 3800 600 4500 600 {lab=vss}
C {devices/lab_pin.sym} 3800 0 0 0 {name=l72 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3800 600 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3880 150 0 0 {name=M56 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3880 450 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3900 0 3900 150 {lab=vdda}
N 3900 180 3900 420 {lab=ref_ok}
N 3900 450 3900 600 {lab=vss}
N 3860 150 3860 450 {lab=ref_lost}
C {devices/lab_pin.sym} 3860 300 0 0 {name=l74 sig_type=std_logic lab=ref_lost}
N 3900 300 4000 300 {lab=ref_ok}
N 4000 80 4000 490 {lab=ref_ok}
N 4000 80 4200 80 {lab=ref_ok}
N 4200 80 4200 150 {lab=ref_ok}
N 4200 150 4220 150 {lab=ref_ok}
N 4000 490 4140 490 {lab=ref_ok}
C {devices/lab_pin.sym} 3900 250 0 1 {name=l75 sig_type=std_logic lab=ref_ok}
C {sky130_fd_pr/pfet_01v8.sym} 4080 150 0 0 {name=M58 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4240 150 0 0 {name=M59 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4160 390 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4160 490 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4100 0 4100 150 {lab=vdda}
N 4260 0 4260 150 {lab=vdda}
N 4100 180 4100 220 {lab=hold_b}
N 4260 180 4260 220 {lab=hold_b}
N 4100 220 4260 220 {lab=hold_b}
N 4180 220 4180 360 {lab=hold_b}
N 4180 420 4180 460 {lab=hold_b_n1}
C {devices/lab_pin.sym} 4180 440 0 1 {name=l76 sig_type=std_logic lab=hold_b_n1}
C {devices/lab_pin.sym} 4180 390 0 1 {name=l77 sig_type=std_logic lab=vss}
N 4180 490 4180 600 {lab=vss}
N 4040 150 4060 150 {lab=pi_en}
N 4040 150 4040 390 {lab=pi_en}
N 4040 390 4140 390 {lab=pi_en}
C {devices/lab_pin.sym} 4040 270 0 1 {name=l78 sig_type=std_logic lab=pi_en}
N 4260 220 4400 220 {lab=hold_b}
C {devices/lab_pin.sym} 4330 220 0 1 {name=l79 sig_type=std_logic lab=hold_b}
C {sky130_fd_pr/pfet_01v8.sym} 4420 150 0 0 {name=M62 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4420 450 0 0 {name=M63 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4440 0 4440 150 {lab=vdda}
N 4440 180 4440 420 {lab=hold}
N 4440 450 4440 600 {lab=vss}
N 4400 150 4400 450 {lab=hold_b}
C {devices/lab_pin.sym} 4440 300 0 1 {name=l80 sig_type=std_logic lab=hold}

T {calibration leg switches} 4700 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4780 150 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series switch, 20 uA} 4600 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4780 250 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series switch, 20 uA} 4600 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4920 230 0 1 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt guard: on up to 1.2 V} 4960 250 0 0 0.15 0.15 {}
N 4800 100 4800 120 {lab=cal_up_leg}
C {devices/lab_pin.sym} 4800 100 0 1 {name=l81 sig_type=std_logic lab=cal_up_leg}
C {devices/lab_pin.sym} 4800 150 0 1 {name=l82 sig_type=std_logic lab=vdda}
N 4800 180 4800 220 {lab=cal_up_mid}
N 4800 200 4900 200 {lab=cal_up_mid}
C {devices/lab_pin.sym} 4850 200 0 1 {name=l83 sig_type=std_logic lab=cal_up_mid}
C {devices/lab_pin.sym} 4800 250 0 1 {name=l84 sig_type=std_logic lab=vdda}
N 4740 150 4740 250 {lab=cal_up_on_b}
N 4740 150 4760 150 {lab=cal_up_on_b}
N 4740 250 4760 250 {lab=cal_up_on_b}
C {devices/lab_pin.sym} 4740 200 0 0 {name=l85 sig_type=std_logic lab=cal_up_on_b}
C {devices/lab_pin.sym} 4900 260 0 0 {name=l86 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 4900 230 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4940 230 0 1 {name=l88 sig_type=std_logic lab=cal_up_on_b}
N 4800 280 4800 360 {lab=pump_out}
C {devices/lab_pin.sym} 4800 320 0 0 {name=l89 sig_type=std_logic lab=pump_out}
C {sky130_fd_pr/nfet_01v8.sym} 4780 390 0 0 {name=M36 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series switch, 20 uA} 4600 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4780 490 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series switch, 20 uA} 4600 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4920 410 0 1 {name=M37 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt guard: on down to 0.5 V} 4960 430 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4800 390 0 1 {name=l90 sig_type=std_logic lab=vss}
N 4800 420 4800 460 {lab=cal_down_mid}
N 4800 440 4900 440 {lab=cal_down_mid}
C {devices/lab_pin.sym} 4850 440 0 1 {name=l91 sig_type=std_logic lab=cal_down_mid}
C {devices/lab_pin.sym} 4800 490 0 1 {name=l92 sig_type=std_logic lab=vss}
N 4800 520 4800 550 {lab=cal_down_leg}
C {devices/lab_pin.sym} 4800 550 0 1 {name=l93 sig_type=std_logic lab=cal_down_leg}
N 4740 390 4740 490 {lab=cal_down_on}
N 4740 390 4760 390 {lab=cal_down_on}
N 4740 490 4760 490 {lab=cal_down_on}
C {devices/lab_pin.sym} 4740 440 0 0 {name=l94 sig_type=std_logic lab=cal_down_on}
C {devices/lab_pin.sym} 4900 380 0 0 {name=l95 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 4900 410 0 0 {name=l96 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4940 410 0 1 {name=l97 sig_type=std_logic lab=cal_down_on}

T {calibration gating} 5200 -80 0 0 0.25 0.25 {}
T {static gates, min size} 5200 -40 0 0 0.15 0.15 {}
N 5200 0 6200 0 {lab=vdda}
N 5200 700 6200 700 {lab=vss}
C {devices/lab_pin.sym} 5200 0 0 0 {name=l98 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5200 700 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5280 150 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5400 150 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5520 150 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5400 360 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5400 460 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5400 560 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5260 150 0 0 {name=l100 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 5380 150 0 0 {name=l101 sig_type=std_logic lab=cal_up}
C {devices/lab_pin.sym} 5500 150 0 0 {name=l102 sig_type=std_logic lab=ref_ok}
C {devices/lab_pin.sym} 5380 360 0 0 {name=l103 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 5380 460 0 0 {name=l104 sig_type=std_logic lab=cal_up}
C {devices/lab_pin.sym} 5380 560 0 0 {name=l105 sig_type=std_logic lab=ref_ok}
N 5300 0 5300 150 {lab=vdda}
N 5420 0 5420 150 {lab=vdda}
N 5540 0 5540 150 {lab=vdda}
N 5300 180 5300 220 {lab=cal_up_on_b}
N 5420 180 5420 220 {lab=cal_up_on_b}
N 5540 180 5540 220 {lab=cal_up_on_b}
N 5300 220 5540 220 {lab=cal_up_on_b}
N 5420 220 5420 330 {lab=cal_up_on_b}
C {devices/lab_pin.sym} 5540 220 0 1 {name=l106 sig_type=std_logic lab=cal_up_on_b}
C {devices/lab_pin.sym} 5420 360 0 1 {name=l107 sig_type=std_logic lab=vss}
N 5420 390 5420 430 {lab=cal_up_on_b_n1}
C {devices/lab_pin.sym} 5420 410 0 1 {name=l108 sig_type=std_logic lab=cal_up_on_b_n1}
C {devices/lab_pin.sym} 5420 460 0 1 {name=l109 sig_type=std_logic lab=vss}
N 5420 490 5420 530 {lab=cal_up_on_b_n2}
C {devices/lab_pin.sym} 5420 510 0 1 {name=l110 sig_type=std_logic lab=cal_up_on_b_n2}
N 5420 560 5420 700 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5680 150 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5800 150 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5920 150 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5800 360 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5800 460 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5800 560 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5660 150 0 0 {name=l111 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 5780 150 0 0 {name=l112 sig_type=std_logic lab=cal_dn}
C {devices/lab_pin.sym} 5900 150 0 0 {name=l113 sig_type=std_logic lab=ref_ok}
C {devices/lab_pin.sym} 5780 360 0 0 {name=l114 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 5780 460 0 0 {name=l115 sig_type=std_logic lab=cal_dn}
C {devices/lab_pin.sym} 5780 560 0 0 {name=l116 sig_type=std_logic lab=ref_ok}
N 5700 0 5700 150 {lab=vdda}
N 5820 0 5820 150 {lab=vdda}
N 5940 0 5940 150 {lab=vdda}
N 5700 180 5700 220 {lab=cal_down_on_b}
N 5820 180 5820 220 {lab=cal_down_on_b}
N 5940 180 5940 220 {lab=cal_down_on_b}
N 5700 220 5940 220 {lab=cal_down_on_b}
N 5820 220 5820 330 {lab=cal_down_on_b}
C {devices/lab_pin.sym} 5820 360 0 1 {name=l117 sig_type=std_logic lab=vss}
N 5820 390 5820 430 {lab=cal_down_on_b_n1}
C {devices/lab_pin.sym} 5820 410 0 1 {name=l118 sig_type=std_logic lab=cal_down_on_b_n1}
C {devices/lab_pin.sym} 5820 460 0 1 {name=l119 sig_type=std_logic lab=vss}
N 5820 490 5820 530 {lab=cal_down_on_b_n2}
C {devices/lab_pin.sym} 5820 510 0 1 {name=l120 sig_type=std_logic lab=cal_down_on_b_n2}
N 5820 560 5820 700 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6080 150 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6080 560 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5940 220 6060 220 {lab=cal_down_on_b}
C {devices/lab_pin.sym} 6000 220 0 1 {name=l121 sig_type=std_logic lab=cal_down_on_b}
N 6060 150 6060 560 {lab=cal_down_on_b}
N 6100 0 6100 150 {lab=vdda}
N 6100 180 6100 530 {lab=cal_down_on}
N 6100 560 6100 700 {lab=vss}
C {devices/lab_pin.sym} 6100 350 0 1 {name=l122 sig_type=std_logic lab=cal_down_on}

T {replica buffer, unity gain, and the capacitors} 6400 -80 0 0 0.25 0.25 {}
N 6400 0 7200 0 {lab=vdda}
N 6400 700 7200 700 {lab=vss}
C {devices/lab_pin.sym} 6400 0 0 0 {name=l123 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 6400 700 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6520 200 0 1 {name=M67 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt: drains level, output to 1.2 V} 6300 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6680 200 0 0 {name=M68 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt: drains level, output to 1.2 V} 6720 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6480 400 0 0 {name=M65 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, wide: input to 0.5 V} 6300 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6720 400 0 1 {name=M66 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, wide: input to 0.5 V} 6780 430 0 0 0.15 0.15 {}
N 6500 0 6500 200 {lab=vdda}
N 6700 0 6700 200 {lab=vdda}
N 6540 200 6660 200 {lab=buffer_mirror}
N 6500 230 6500 370 {lab=buffer_mirror}
N 6500 260 6580 260 {lab=buffer_mirror}
N 6580 200 6580 260 {lab=buffer_mirror}
C {devices/lab_pin.sym} 6500 320 0 0 {name=l125 sig_type=std_logic lab=buffer_mirror}
N 6700 230 6700 370 {lab=replica}
N 6700 300 6900 300 {lab=replica}
N 6760 300 6760 400 {lab=replica}
N 6740 400 6760 400 {lab=replica}
C {devices/lab_pin.sym} 6820 300 0 1 {name=l126 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 6460 400 0 0 {name=l127 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 6500 400 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6700 400 0 0 {name=l129 sig_type=std_logic lab=vss}
N 6500 430 6500 460 {lab=buffer_tail}
N 6700 430 6700 460 {lab=buffer_tail}
N 6500 460 6700 460 {lab=buffer_tail}
C {devices/lab_pin.sym} 6600 460 0 1 {name=l130 sig_type=std_logic lab=buffer_tail}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6900 450 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF: holds replica in a pulse} 6930 440 0 0 0.15 0.15 {}
N 6900 300 6900 420 {lab=replica}
N 6900 480 6900 700 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7080 150 2 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
T {11 tiles of 30 um: 20 pF to vdda, so vint follows vmid} 7110 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7080 550 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
T {11 tiles of 30 um: 20 pF to vss} 7110 540 0 0 0.15 0.15 {}
N 7080 0 7080 120 {lab=vdda}
N 7080 180 7080 520 {lab=vint}
N 7080 580 7080 700 {lab=vss}
C {devices/lab_pin.sym} 7080 350 0 1 {name=l131 sig_type=std_logic lab=vint}

T {estimated wire loads, from floorplan.md} 7440 -80 0 0 0.25 0.25 {}
N 7440 160 8900 160 {lab=vss}
N 7440 360 8900 360 {lab=vss}
N 7440 560 8900 560 {lab=vss}
N 7440 760 8900 760 {lab=vss}
N 7440 960 8900 960 {lab=vss}
C {devices/lab_pin.sym} 7440 160 0 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7440 360 0 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7440 560 0 0 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7440 760 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7440 960 0 0 {name=l136 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7500 100 0 0 {name=Cw_vint value=30f}
C {devices/lab_pin.sym} 7500 70 0 1 {name=l137 sig_type=std_logic lab=vint}
N 7500 130 7500 160 {lab=vss}
C {devices/capa.sym} 7720 100 0 0 {name=Cw_ib_pi value=15f}
C {devices/lab_pin.sym} 7720 70 0 1 {name=l138 sig_type=std_logic lab=ib_pi}
N 7720 130 7720 160 {lab=vss}
C {devices/capa.sym} 7940 100 0 0 {name=Cw_up_bias value=15f}
C {devices/lab_pin.sym} 7940 70 0 1 {name=l139 sig_type=std_logic lab=up_bias}
N 7940 130 7940 160 {lab=vss}
C {devices/capa.sym} 8160 100 0 0 {name=Cw_down_bias value=15f}
C {devices/lab_pin.sym} 8160 70 0 1 {name=l140 sig_type=std_logic lab=down_bias}
N 8160 130 8160 160 {lab=vss}
C {devices/capa.sym} 8380 100 0 0 {name=Cw_pbias value=10f}
C {devices/lab_pin.sym} 8380 70 0 1 {name=l141 sig_type=std_logic lab=pbias}
N 8380 130 8380 160 {lab=vss}
C {devices/capa.sym} 8600 100 0 0 {name=Cw_replica value=8f}
C {devices/lab_pin.sym} 8600 70 0 1 {name=l142 sig_type=std_logic lab=replica}
N 8600 130 8600 160 {lab=vss}
C {devices/capa.sym} 8820 100 0 0 {name=Cw_vmid value=8f}
C {devices/lab_pin.sym} 8820 70 0 1 {name=l143 sig_type=std_logic lab=vmid}
N 8820 130 8820 160 {lab=vss}
C {devices/capa.sym} 7500 300 0 0 {name=Cw_cal_up_leg value=6f}
C {devices/lab_pin.sym} 7500 270 0 1 {name=l144 sig_type=std_logic lab=cal_up_leg}
N 7500 330 7500 360 {lab=vss}
C {devices/capa.sym} 7720 300 0 0 {name=Cw_cal_down_leg value=6f}
C {devices/lab_pin.sym} 7720 270 0 1 {name=l145 sig_type=std_logic lab=cal_down_leg}
N 7720 330 7720 360 {lab=vss}
C {devices/capa.sym} 7940 300 0 0 {name=Cw_down_cascode value=6f}
C {devices/lab_pin.sym} 7940 270 0 1 {name=l146 sig_type=std_logic lab=down_cascode}
N 7940 330 7940 360 {lab=vss}
C {devices/capa.sym} 8160 300 0 0 {name=Cw_ref_ok value=6f}
C {devices/lab_pin.sym} 8160 270 0 1 {name=l147 sig_type=std_logic lab=ref_ok}
N 8160 330 8160 360 {lab=vss}
C {devices/capa.sym} 8380 300 0 0 {name=Cw_gear_p value=4f}
C {devices/lab_pin.sym} 8380 270 0 1 {name=l148 sig_type=std_logic lab=gear_p}
N 8380 330 8380 360 {lab=vss}
C {devices/capa.sym} 8600 300 0 0 {name=Cw_pump_out value=4f}
C {devices/lab_pin.sym} 8600 270 0 1 {name=l149 sig_type=std_logic lab=pump_out}
N 8600 330 8600 360 {lab=vss}
C {devices/capa.sym} 8820 300 0 0 {name=Cw_up value=4f}
C {devices/lab_pin.sym} 8820 270 0 1 {name=l150 sig_type=std_logic lab=up}
N 8820 330 8820 360 {lab=vss}
C {devices/capa.sym} 7500 500 0 0 {name=Cw_upb value=4f}
C {devices/lab_pin.sym} 7500 470 0 1 {name=l151 sig_type=std_logic lab=upb}
N 7500 530 7500 560 {lab=vss}
C {devices/capa.sym} 7720 500 0 0 {name=Cw_dn value=4f}
C {devices/lab_pin.sym} 7720 470 0 1 {name=l152 sig_type=std_logic lab=dn}
N 7720 530 7720 560 {lab=vss}
C {devices/capa.sym} 7940 500 0 0 {name=Cw_dnb value=4f}
C {devices/lab_pin.sym} 7940 470 0 1 {name=l153 sig_type=std_logic lab=dnb}
N 7940 530 7940 560 {lab=vss}
C {devices/capa.sym} 8160 500 0 0 {name=Cw_up_sum value=3f}
C {devices/lab_pin.sym} 8160 470 0 1 {name=l154 sig_type=std_logic lab=up_sum}
N 8160 530 8160 560 {lab=vss}
C {devices/capa.sym} 8380 500 0 0 {name=Cw_down_sum value=3f}
C {devices/lab_pin.sym} 8380 470 0 1 {name=l155 sig_type=std_logic lab=down_sum}
N 8380 530 8380 560 {lab=vss}
C {devices/capa.sym} 8600 500 0 0 {name=Cw_up_drain value=3f}
C {devices/lab_pin.sym} 8600 470 0 1 {name=l156 sig_type=std_logic lab=up_drain}
N 8600 530 8600 560 {lab=vss}
C {devices/capa.sym} 8820 500 0 0 {name=Cw_down_drain value=3f}
C {devices/lab_pin.sym} 8820 470 0 1 {name=l157 sig_type=std_logic lab=down_drain}
N 8820 530 8820 560 {lab=vss}
C {devices/capa.sym} 7500 700 0 0 {name=Cw_cal_up_on_b value=3f}
C {devices/lab_pin.sym} 7500 670 0 1 {name=l158 sig_type=std_logic lab=cal_up_on_b}
N 7500 730 7500 760 {lab=vss}
C {devices/capa.sym} 7720 700 0 0 {name=Cw_cal_down_on value=3f}
C {devices/lab_pin.sym} 7720 670 0 1 {name=l159 sig_type=std_logic lab=cal_down_on}
N 7720 730 7720 760 {lab=vss}
C {devices/capa.sym} 7940 700 0 0 {name=Cw_hold value=3f}
C {devices/lab_pin.sym} 7940 670 0 1 {name=l160 sig_type=std_logic lab=hold}
N 7940 730 7940 760 {lab=vss}
C {devices/capa.sym} 8160 700 0 0 {name=Cw_hold_b value=3f}
C {devices/lab_pin.sym} 8160 670 0 1 {name=l161 sig_type=std_logic lab=hold_b}
N 8160 730 8160 760 {lab=vss}
C {devices/capa.sym} 8380 700 0 0 {name=Cw_pi_en value=3f}
C {devices/lab_pin.sym} 8380 670 0 1 {name=l162 sig_type=std_logic lab=pi_en}
N 8380 730 8380 760 {lab=vss}
C {devices/capa.sym} 8600 700 0 0 {name=Cw_ref_lost value=3f}
C {devices/lab_pin.sym} 8600 670 0 1 {name=l163 sig_type=std_logic lab=ref_lost}
N 8600 730 8600 760 {lab=vss}
C {devices/capa.sym} 8820 700 0 0 {name=Cw_up_stack value=2f}
C {devices/lab_pin.sym} 8820 670 0 1 {name=l164 sig_type=std_logic lab=up_stack}
N 8820 730 8820 760 {lab=vss}
C {devices/capa.sym} 7500 900 0 0 {name=Cw_up_bias_drain value=2f}
C {devices/lab_pin.sym} 7500 870 0 1 {name=l165 sig_type=std_logic lab=up_bias_drain}
N 7500 930 7500 960 {lab=vss}
C {devices/capa.sym} 7720 900 0 0 {name=Cw_gi2_off value=2f}
C {devices/lab_pin.sym} 7720 870 0 1 {name=l166 sig_type=std_logic lab=gi2_off}
N 7720 930 7720 960 {lab=vss}
C {devices/capa.sym} 7940 900 0 0 {name=Cw_buffer_mirror value=2f}
C {devices/lab_pin.sym} 7940 870 0 1 {name=l167 sig_type=std_logic lab=buffer_mirror}
N 7940 930 7940 960 {lab=vss}
C {devices/capa.sym} 8160 900 0 0 {name=Cw_buffer_tail value=2f}
C {devices/lab_pin.sym} 8160 870 0 1 {name=l168 sig_type=std_logic lab=buffer_tail}
N 8160 930 8160 960 {lab=vss}
C {devices/capa.sym} 8380 900 0 0 {name=Cw_cal_down_on_b value=2f}
C {devices/lab_pin.sym} 8380 870 0 1 {name=l169 sig_type=std_logic lab=cal_down_on_b}
N 8380 930 8380 960 {lab=vss}
C {devices/capa.sym} 8600 900 0 0 {name=Cw_cal_up_mid value=1f}
C {devices/lab_pin.sym} 8600 870 0 1 {name=l170 sig_type=std_logic lab=cal_up_mid}
N 8600 930 8600 960 {lab=vss}
C {devices/capa.sym} 8820 900 0 0 {name=Cw_cal_down_mid value=1f}
C {devices/lab_pin.sym} 8820 870 0 1 {name=l171 sig_type=std_logic lab=cal_down_mid}
N 8820 930 8820 960 {lab=vss}
