v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -700 0 0 {name=p1 lab=VSS}
C {devices/opin.sym} -600 -680 0 0 {name=p2 lab=INP}
C {devices/opin.sym} -600 -660 0 0 {name=p3 lab=INN}
C {devices/iopin.sym} -600 -640 0 0 {name=p4 lab=SENSEP}
C {devices/iopin.sym} -600 -620 0 0 {name=p5 lab=SENSEN}
C {devices/iopin.sym} -600 -600 0 0 {name=p6 lab=R1}
C {devices/iopin.sym} -600 -580 0 0 {name=p7 lab=R2}
C {devices/iopin.sym} -600 -560 0 0 {name=p8 lab=TRP}
C {devices/iopin.sym} -600 -540 0 0 {name=p9 lab=TRN}
C {devices/iopin.sym} -600 -520 0 0 {name=p10 lab=TXP}
C {devices/iopin.sym} -600 -500 0 0 {name=p11 lab=TXN}
C {devices/ipin.sym} -600 -480 0 0 {name=p12 lab=P_SNS}
C {devices/ipin.sym} -600 -460 0 0 {name=p13 lab=P_REF}
C {devices/ipin.sym} -600 -440 0 0 {name=p14 lab=P_REFX}
C {devices/ipin.sym} -600 -420 0 0 {name=p15 lab=P_TREF}
C {devices/ipin.sym} -600 -400 0 0 {name=p16 lab=P_TREFX}
C {devices/ipin.sym} -600 -380 0 0 {name=p17 lab=P_TSNS}
C {devices/ipin.sym} -600 -360 0 0 {name=p18 lab=N_SNS}
C {devices/ipin.sym} -600 -340 0 0 {name=p19 lab=N_REF}
C {devices/ipin.sym} -600 -320 0 0 {name=p20 lab=N_REFX}
C {devices/ipin.sym} -600 -300 0 0 {name=p21 lab=N_TREF}
C {devices/ipin.sym} -600 -280 0 0 {name=p22 lab=N_TREFX}
C {devices/ipin.sym} -600 -260 0 0 {name=p23 lab=N_TSNS}
C {devices/ipin.sym} -600 -240 0 0 {name=p24 lab=SHORT}
T {POSITIVE INPUT} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPS L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sensor: 1.3 kohm at ss keeps its noise under 1 uV; L = 0.18 leaks least from SENSEP below VSS} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=P_SNS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=SENSEP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MPR L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reference: 0.42/0.18 leaks least into INP below VSS; 80 kohm at 0.7 V, ss, settles 4 pF in 1 us} 440 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=INP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=P_REF}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=R1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MPRX L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {swapped reference, sized as MPR} 840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=INP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=P_REFX}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=R2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MPTR L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {test reference, sized as MPR for its leakage into INP} 1240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=INP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=P_TREF}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=TRP}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MPTRX L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {swapped test reference, sized as MPR} 1640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=INP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=P_TREFX}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=TRN}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MPTS L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {test sensor, sized as MPR for its leakage into INP} 2040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=INP}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=P_TSNS}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=TXP}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
T {NEGATIVE INPUT} 0 230 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MNS L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sensor, matched to MPS for equal charge injection} 40 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 320 0 0 {name=l25 lab=INN}
C {devices/lab_pin.sym} -20 350 0 0 {name=l26 lab=N_SNS}
C {devices/lab_pin.sym} 20 380 0 0 {name=l27 lab=SENSEN}
C {devices/lab_pin.sym} 20 350 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=MNR L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reference, matched to MPR} 440 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 320 0 0 {name=l29 lab=INN}
C {devices/lab_pin.sym} 380 350 0 0 {name=l30 lab=N_REF}
C {devices/lab_pin.sym} 420 380 0 0 {name=l31 lab=R2}
C {devices/lab_pin.sym} 420 350 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 350 0 0 {name=MNRX L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {swapped reference, matched to MPRX} 840 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 320 0 0 {name=l33 lab=INN}
C {devices/lab_pin.sym} 780 350 0 0 {name=l34 lab=N_REFX}
C {devices/lab_pin.sym} 820 380 0 0 {name=l35 lab=R1}
C {devices/lab_pin.sym} 820 350 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=MNTR L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {test reference, matched to MPTR} 1240 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l37 lab=INN}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l38 lab=N_TREF}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l39 lab=TRN}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 350 0 0 {name=MNTRX L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {swapped test reference, matched to MPTRX} 1640 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l41 lab=INN}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l42 lab=N_TREFX}
C {devices/lab_pin.sym} 1620 380 0 0 {name=l43 lab=TRP}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 350 0 0 {name=MNTS L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {test sensor, matched to MPTS} 2040 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l45 lab=INN}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l46 lab=N_TSNS}
C {devices/lab_pin.sym} 2020 380 0 0 {name=l47 lab=TXN}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l48 lab=VSS}
T {SHORT} 0 580 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MSH L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {joins INP to INN in the dead time; sized as MPR, since it leaks into INP in the sensor phase} 40 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 670 0 0 {name=l49 lab=INP}
C {devices/lab_pin.sym} -20 700 0 0 {name=l50 lab=SHORT}
C {devices/lab_pin.sym} 20 730 0 0 {name=l51 lab=INN}
C {devices/lab_pin.sym} 20 700 0 0 {name=l52 lab=VSS}
