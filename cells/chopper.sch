v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CHA: N-E1, BN-E2} -40 -120 0 0 0.4 0.4 {}
T {CHB: N-E2, BN-E1} 560 -120 0 0 0.4 0.4 {}
T {BYPASS} 1160 -120 0 0 0.4 0.4 {}
T {Every switch is 0.55/0.15. In the kit's models a longer channel leaks more at +0.12 V gate-source
(43 pA at L = 0.5 against 11 pA here, ff_1v98_70C) and adds on-resistance, so the shortest channel is used.} -40 160 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 -70 0 0 {name=p2 lab=N}
C {devices/iopin.sym} -400 -40 0 0 {name=p3 lab=BN}
C {devices/iopin.sym} -400 -10 0 0 {name=p4 lab=E1}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=E2}
C {devices/ipin.sym} -400 50 0 0 {name=p6 lab=CHA_E1}
C {devices/ipin.sym} -400 80 0 0 {name=p7 lab=CHA_E2}
C {devices/ipin.sym} -400 110 0 0 {name=p8 lab=CHB_E1}
C {devices/ipin.sym} -400 140 0 0 {name=p9 lab=CHB_E2}
C {devices/ipin.sym} -400 170 0 0 {name=p10 lab=BYP}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2.8 kohm at 10 uA (ss),
11 pA off (ff, -0.12 V)} 40 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=N}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CHA_E1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=E1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M1} 340 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=E2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=CHA_E2}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=BN}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M1} 640 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=N}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=CHB_E2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=E2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M1} 940 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=E1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=CHB_E1}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=BN}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as M1: carries the
loop current in the dead time} 1240 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=N}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=BYP}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=BN}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
