v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hasp_outbuf} -400 -120 0 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vddd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=vss}
T {equal-load rule input size} 60 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l5 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 430 0 1 {name=l7 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 400 0 1 {name=l8 sig_type=std_logic lab=vddd}
T {equal-load rule input size} 460 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M3 L=0.15 W=1.95 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l9 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l10 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 820 430 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {taper x2.3, wide n: rise/fall delay balance} 860 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M4 L=0.15 W=3.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l13 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l14 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l15 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l16 sig_type=std_logic lab=vddd}
T {taper x2.3, narrow p: delay balance} 1260 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M5 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l17 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l18 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {taper x2.3, narrow n: delay balance} 1660 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=M6 L=0.15 W=7.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l21 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l22 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l23 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l24 sig_type=std_logic lab=vddd}
T {taper x2.3, wide p: delay balance} 2060 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M7 L=0.15 W=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l26 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {50 ps fall into 50 fF} 2460 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=M8 L=0.15 W=17 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l29 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l30 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l32 sig_type=std_logic lab=vddd}
T {50 ps rise into 50 fF} 2860 340 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 700 0 0 {name=Cw_in m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 670 0 1 {name=l33 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 730 0 1 {name=l34 sig_type=std_logic lab=vss}
T {2 um pin stub} 40 640 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 700 0 0 {name=Cw_n1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 670 0 1 {name=l35 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 400 730 0 1 {name=l36 sig_type=std_logic lab=vss}
T {3 um M1} 440 640 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 700 0 0 {name=Cw_n2 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 670 0 1 {name=l37 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 800 730 0 1 {name=l38 sig_type=std_logic lab=vss}
T {5 um M1} 840 640 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 700 0 0 {name=Cw_n3 m=1 value=1.2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 670 0 1 {name=l39 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1200 730 0 1 {name=l40 sig_type=std_logic lab=vss}
T {8 um M1} 1240 640 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 700 0 0 {name=Cw_out m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 670 0 1 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1600 730 0 1 {name=l42 sig_type=std_logic lab=vss}
T {12 um M2 to pin} 1640 640 0 0 0 0.2 0.2 {}
