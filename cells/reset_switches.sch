v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C3 RECHARGE} -40 -160 0 0 0.4 0.4 {}
T {ISOLATION CAPACITOR CLAMPS} 560 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -70 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -40 0 0 {name=p3 lab=BP}
C {devices/iopin.sym} -400 -10 0 0 {name=p4 lab=BN}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=E1}
C {devices/iopin.sym} -400 50 0 0 {name=p6 lab=E2}
C {devices/ipin.sym} -400 80 0 0 {name=p7 lab=K1_N}
C {devices/ipin.sym} -400 110 0 0 {name=p8 lab=K2}
C {devices/ipin.sym} -400 140 0 0 {name=p9 lab=K3}
C {devices/ipin.sym} -400 170 0 0 {name=p10 lab=K4}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MK1 L=0.25 W=49 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {K1: 7 x 7/0.25 for 144 ohm at ss_1v62_0C.
L = 0.25 because L = 0.15 leaks
1000 times more at ff_1v98_70C} 40 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=K1_N}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=BP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MK3 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {K3: 7/0.15 for 141 ohm at ss_1v62_0C,
65 pA off at ff_1v98_70C with
BN at -0.12 V} 340 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=BN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=K3}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MK2 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {K2: clamp only, smallest
leakage (11 pA at ff_1v98_70C)} 640 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=E1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=K2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MK4 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {K4: same as K2} 940 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=E2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=K4}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
