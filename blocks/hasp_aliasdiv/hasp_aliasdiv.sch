v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vddd}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=alias}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=div2}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=fb}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l1 sig_type=std_logic lab=alias_b}
C {devices/lab_pin.sym} 280 200 0 0 {name=l2 sig_type=std_logic lab=alias}
C {devices/lab_pin.sym} 320 170 0 1 {name=l3 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 320 200 0 1 {name=l4 sig_type=std_logic lab=vddd}
T {2x nmos: mobility} 240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 170 0 1 {name=l5 sig_type=std_logic lab=alias_b}
C {devices/lab_pin.sym} 540 200 0 0 {name=l6 sig_type=std_logic lab=alias}
C {devices/lab_pin.sym} 580 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {min input load} 500 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 200 0 0 {name=M3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 230 0 1 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 800 200 0 0 {name=l10 sig_type=std_logic lab=alias_b}
C {devices/lab_pin.sym} 840 170 0 1 {name=l11 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 840 200 0 1 {name=l12 sig_type=std_logic lab=vddd}
T {2x: clock and follow path} 760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l13 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l14 sig_type=std_logic lab=alias_b}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {2x: clock and follow path} 1020 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 170 0 1 {name=l17 sig_type=std_logic lab=t_m}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l18 sig_type=std_logic lab=alias_b}
C {devices/lab_pin.sym} 1360 230 0 1 {name=l19 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1360 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {min pass gate} 1280 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l21 sig_type=std_logic lab=t_m}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l23 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l24 sig_type=std_logic lab=vddd}
T {min pass gate} 1540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 200 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 230 0 1 {name=l25 sig_type=std_logic lab=t_mb}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l26 sig_type=std_logic lab=t_m}
C {devices/lab_pin.sym} 1880 170 0 1 {name=l27 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1880 200 0 1 {name=l28 sig_type=std_logic lab=vddd}
T {min, storage node} 1800 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 170 0 1 {name=l29 sig_type=std_logic lab=t_mb}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l30 sig_type=std_logic lab=t_m}
C {devices/lab_pin.sym} 2140 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {min, storage node} 2060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 200 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 230 0 1 {name=l33 sig_type=std_logic lab=t_mk}
C {devices/lab_pin.sym} 2360 200 0 0 {name=l34 sig_type=std_logic lab=t_mb}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l35 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 2400 200 0 1 {name=l36 sig_type=std_logic lab=vddd}
T {min keeper} 2320 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 170 0 1 {name=l37 sig_type=std_logic lab=t_mk}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l38 sig_type=std_logic lab=t_mb}
C {devices/lab_pin.sym} 2660 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2660 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {min keeper} 2580 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 460 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 1 {name=l41 sig_type=std_logic lab=t_m}
C {devices/lab_pin.sym} 280 460 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 490 0 1 {name=l43 sig_type=std_logic lab=t_mk}
C {devices/lab_pin.sym} 320 460 0 1 {name=l44 sig_type=std_logic lab=vss}
T {min keeper gate} 240 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 460 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 490 0 1 {name=l45 sig_type=std_logic lab=t_m}
C {devices/lab_pin.sym} 540 460 0 0 {name=l46 sig_type=std_logic lab=alias_b}
C {devices/lab_pin.sym} 580 430 0 1 {name=l47 sig_type=std_logic lab=t_mk}
C {devices/lab_pin.sym} 580 460 0 1 {name=l48 sig_type=std_logic lab=vddd}
T {min keeper gate} 500 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 460 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 430 0 1 {name=l49 sig_type=std_logic lab=t_s}
C {devices/lab_pin.sym} 800 460 0 0 {name=l50 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 840 490 0 1 {name=l51 sig_type=std_logic lab=t_mb}
C {devices/lab_pin.sym} 840 460 0 1 {name=l52 sig_type=std_logic lab=vss}
T {min pass gate} 760 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 460 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 490 0 1 {name=l53 sig_type=std_logic lab=t_s}
C {devices/lab_pin.sym} 1060 460 0 0 {name=l54 sig_type=std_logic lab=alias_b}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l55 sig_type=std_logic lab=t_mb}
C {devices/lab_pin.sym} 1100 460 0 1 {name=l56 sig_type=std_logic lab=vddd}
T {min pass gate} 1020 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 460 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 490 0 1 {name=l57 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1320 460 0 0 {name=l58 sig_type=std_logic lab=t_s}
C {devices/lab_pin.sym} 1360 430 0 1 {name=l59 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1360 460 0 1 {name=l60 sig_type=std_logic lab=vddd}
T {min, storage node} 1280 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 460 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l61 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1580 460 0 0 {name=l62 sig_type=std_logic lab=t_s}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 460 0 1 {name=l64 sig_type=std_logic lab=vss}
T {min, storage node} 1540 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 460 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 490 0 1 {name=l65 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1840 460 0 0 {name=l66 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1880 430 0 1 {name=l67 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1880 460 0 1 {name=l68 sig_type=std_logic lab=vddd}
T {min keeper} 1800 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 460 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 430 0 1 {name=l69 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2100 460 0 0 {name=l70 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2140 490 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 460 0 1 {name=l72 sig_type=std_logic lab=vss}
T {min keeper} 2060 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 460 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 430 0 1 {name=l73 sig_type=std_logic lab=t_s}
C {devices/lab_pin.sym} 2360 460 0 0 {name=l74 sig_type=std_logic lab=alias_b}
C {devices/lab_pin.sym} 2400 490 0 1 {name=l75 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2400 460 0 1 {name=l76 sig_type=std_logic lab=vss}
T {min keeper gate} 2320 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 460 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 490 0 1 {name=l77 sig_type=std_logic lab=t_s}
C {devices/lab_pin.sym} 2620 460 0 0 {name=l78 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2660 430 0 1 {name=l79 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2660 460 0 1 {name=l80 sig_type=std_logic lab=vddd}
T {min keeper gate} 2580 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 720 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 1 {name=l81 sig_type=std_logic lab=follow_b}
C {devices/lab_pin.sym} 280 720 0 0 {name=l82 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 690 0 1 {name=l83 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 320 720 0 1 {name=l84 sig_type=std_logic lab=vddd}
T {min: delay match} 240 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 720 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 690 0 1 {name=l85 sig_type=std_logic lab=follow_b}
C {devices/lab_pin.sym} 540 720 0 0 {name=l86 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 580 750 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 720 0 1 {name=l88 sig_type=std_logic lab=vss}
T {min: delay match} 500 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 720 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 750 0 1 {name=l89 sig_type=std_logic lab=follow}
C {devices/lab_pin.sym} 800 720 0 0 {name=l90 sig_type=std_logic lab=follow_b}
C {devices/lab_pin.sym} 840 690 0 1 {name=l91 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 840 720 0 1 {name=l92 sig_type=std_logic lab=vddd}
T {min: delay match} 760 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 720 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 690 0 1 {name=l93 sig_type=std_logic lab=follow}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l94 sig_type=std_logic lab=follow_b}
C {devices/lab_pin.sym} 1100 750 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 720 0 1 {name=l96 sig_type=std_logic lab=vss}
T {min: delay match} 1020 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 720 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 750 0 1 {name=l97 sig_type=std_logic lab=div2_b}
C {devices/lab_pin.sym} 1320 720 0 0 {name=l98 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 1360 690 0 1 {name=l99 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1360 720 0 1 {name=l100 sig_type=std_logic lab=vddd}
T {min, static select} 1280 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l101 sig_type=std_logic lab=div2_b}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l102 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l104 sig_type=std_logic lab=vss}
T {min, static select} 1540 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 720 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 750 0 1 {name=l105 sig_type=std_logic lab=pick_div}
C {devices/lab_pin.sym} 1840 720 0 0 {name=l106 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 1880 690 0 1 {name=l107 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1880 720 0 1 {name=l108 sig_type=std_logic lab=vddd}
T {matches the nmos stack} 1800 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 720 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 750 0 1 {name=l109 sig_type=std_logic lab=pick_div}
C {devices/lab_pin.sym} 2100 720 0 0 {name=l110 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2140 690 0 1 {name=l111 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 2140 720 0 1 {name=l112 sig_type=std_logic lab=vddd}
T {matches the nmos stack} 2060 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 720 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 690 0 1 {name=l113 sig_type=std_logic lab=pick_div}
C {devices/lab_pin.sym} 2360 720 0 0 {name=l114 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 2400 750 0 1 {name=l115 sig_type=std_logic lab=pick_div_n}
C {devices/lab_pin.sym} 2400 720 0 1 {name=l116 sig_type=std_logic lab=vss}
T {2x: series pair} 2320 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 720 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 690 0 1 {name=l117 sig_type=std_logic lab=pick_div_n}
C {devices/lab_pin.sym} 2620 720 0 0 {name=l118 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2660 750 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2660 720 0 1 {name=l120 sig_type=std_logic lab=vss}
T {2x: series pair} 2580 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 980 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l121 sig_type=std_logic lab=pick_one}
C {devices/lab_pin.sym} 280 980 0 0 {name=l122 sig_type=std_logic lab=div2_b}
C {devices/lab_pin.sym} 320 950 0 1 {name=l123 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 320 980 0 1 {name=l124 sig_type=std_logic lab=vddd}
T {matches the nmos stack} 240 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 980 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1010 0 1 {name=l125 sig_type=std_logic lab=pick_one}
C {devices/lab_pin.sym} 540 980 0 0 {name=l126 sig_type=std_logic lab=follow}
C {devices/lab_pin.sym} 580 950 0 1 {name=l127 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 580 980 0 1 {name=l128 sig_type=std_logic lab=vddd}
T {matches the nmos stack} 500 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 980 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 950 0 1 {name=l129 sig_type=std_logic lab=pick_one}
C {devices/lab_pin.sym} 800 980 0 0 {name=l130 sig_type=std_logic lab=div2_b}
C {devices/lab_pin.sym} 840 1010 0 1 {name=l131 sig_type=std_logic lab=pick_one_n}
C {devices/lab_pin.sym} 840 980 0 1 {name=l132 sig_type=std_logic lab=vss}
T {2x: series pair} 760 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 980 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 950 0 1 {name=l133 sig_type=std_logic lab=pick_one_n}
C {devices/lab_pin.sym} 1060 980 0 0 {name=l134 sig_type=std_logic lab=follow}
C {devices/lab_pin.sym} 1100 1010 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 980 0 1 {name=l136 sig_type=std_logic lab=vss}
T {2x: series pair} 1020 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 980 0 0 {name=M35 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1010 0 1 {name=l137 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1320 980 0 0 {name=l138 sig_type=std_logic lab=pick_div}
C {devices/lab_pin.sym} 1360 950 0 1 {name=l139 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1360 980 0 1 {name=l140 sig_type=std_logic lab=vddd}
T {4x: drives detector and logic} 1280 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 980 0 0 {name=M36 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l141 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1580 980 0 0 {name=l142 sig_type=std_logic lab=pick_one}
C {devices/lab_pin.sym} 1620 950 0 1 {name=l143 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1620 980 0 1 {name=l144 sig_type=std_logic lab=vddd}
T {4x: drives detector and logic} 1540 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 980 0 0 {name=M37 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 950 0 1 {name=l145 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1840 980 0 0 {name=l146 sig_type=std_logic lab=pick_div}
C {devices/lab_pin.sym} 1880 1010 0 1 {name=l147 sig_type=std_logic lab=fb_n}
C {devices/lab_pin.sym} 1880 980 0 1 {name=l148 sig_type=std_logic lab=vss}
T {4x: drives detector and logic} 1800 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 980 0 0 {name=M38 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 950 0 1 {name=l149 sig_type=std_logic lab=fb_n}
C {devices/lab_pin.sym} 2100 980 0 0 {name=l150 sig_type=std_logic lab=pick_one}
C {devices/lab_pin.sym} 2140 1010 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 980 0 1 {name=l152 sig_type=std_logic lab=vss}
T {4x: drives detector and logic} 2060 1030 0 0 0.2 0.2 {}
C {devices/capa.sym} 2380 980 0 0 {name=Cw_clk value=2f}
C {devices/lab_pin.sym} 2380 950 0 1 {name=l153 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2380 1010 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2640 980 0 0 {name=Cw_alias_b value=2f}
C {devices/lab_pin.sym} 2640 950 0 1 {name=l155 sig_type=std_logic lab=alias_b}
C {devices/lab_pin.sym} 2640 1010 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 1240 0 0 {name=Cw_q value=1f}
C {devices/lab_pin.sym} 300 1210 0 1 {name=l157 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 300 1270 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/capa.sym} 560 1240 0 0 {name=Cw_qb value=1f}
C {devices/lab_pin.sym} 560 1210 0 1 {name=l159 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 560 1270 0 1 {name=l160 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 1240 0 0 {name=Cw_follow value=1f}
C {devices/lab_pin.sym} 820 1210 0 1 {name=l161 sig_type=std_logic lab=follow}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l162 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1080 1240 0 0 {name=Cw_pick_div value=0.5f}
C {devices/lab_pin.sym} 1080 1210 0 1 {name=l163 sig_type=std_logic lab=pick_div}
C {devices/lab_pin.sym} 1080 1270 0 1 {name=l164 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1340 1240 0 0 {name=Cw_pick_one value=0.5f}
C {devices/lab_pin.sym} 1340 1210 0 1 {name=l165 sig_type=std_logic lab=pick_one}
C {devices/lab_pin.sym} 1340 1270 0 1 {name=l166 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1240 0 0 {name=Cw_fb value=4f}
C {devices/lab_pin.sym} 1600 1210 0 1 {name=l167 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1600 1270 0 1 {name=l168 sig_type=std_logic lab=vss}
