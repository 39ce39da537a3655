v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -680 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -600 -660 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -600 -640 0 0 {name=p4 lab=VCM}
C {devices/ipin.sym} -600 -620 0 0 {name=p5 lab=INP}
C {devices/ipin.sym} -600 -600 0 0 {name=p6 lab=INN}
C {devices/opin.sym} -600 -580 0 0 {name=p7 lab=OUTP}
C {devices/opin.sym} -600 -560 0 0 {name=p8 lab=OUTN}
C {devices/ipin.sym} -600 -540 0 0 {name=p9 lab=RST}
T {BIAS} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB0 L=20 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {PB unit: 250 nA from IB, W/L 2.5/20 in strong inversion for low 1/f in the loads} 40 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MNBP L=20 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {PB unit: feeds the NB diode} 340 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=NB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNB L=20 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NB unit: 250 nA, W/L 0.8/20 so every copy sits in one model bin} 640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=NB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=NB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MSFS L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {about 40 nA for the VCM follower} 940 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=NCAS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=IB}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 250 0 0 {name=MSF L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {follower VCM + 0.45 V, own n-well; VCM sees a gate only} 940 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 280 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 880 250 0 0 {name=l18 lab=VCM}
C {devices/lab_pin.sym} 920 220 0 0 {name=l19 lab=NCAS}
C {devices/lab_pin.sym} 920 250 0 0 {name=l20 lab=NCAS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MRF L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {follower back down: VCMI near 0.75 V at every corner} 1340 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=NCAS}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=VCMI}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250 0 0 {name=MRFS L=20 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two in series: about 90 nA} 1340 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l25 lab=VCMI}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l26 lab=NB}
C {devices/lab_pin.sym} 1320 280 0 0 {name=l27 lab=RFS}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=MRFT L=20 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.42 at L 20 fails the ss model check} 1340 490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l29 lab=RFS}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l32 lab=VSS}
T {INPUT STAGE} 0 630 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M1 L=4 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {1 uA, gm/Id 25: thermal noise against 0.7 pF gate load on the summing node} 40 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 0 {name=l33 lab=X1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l34 lab=SP}
C {devices/lab_pin.sym} 20 830 0 0 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 20 800 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=M2 L=4 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matched to M1} 440 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 770 0 0 {name=l37 lab=X2}
C {devices/lab_pin.sym} 380 800 0 0 {name=l38 lab=SN}
C {devices/lab_pin.sym} 420 830 0 0 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 420 800 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MT0 L=20 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail: eight NB units, 2 uA} 40 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1020 0 0 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l42 lab=NB}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1050 0 0 {name=MT1 L=20 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NB unit} 240 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1020 0 0 {name=l45 lab=TAIL}
C {devices/lab_pin.sym} 180 1050 0 0 {name=l46 lab=NB}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1050 0 0 {name=MT2 L=20 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NB unit} 440 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1020 0 0 {name=l49 lab=TAIL}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l50 lab=NB}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1050 0 0 {name=MT3 L=20 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NB unit} 640 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1020 0 0 {name=l53 lab=TAIL}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l54 lab=NB}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1050 0 0 {name=MT4 L=20 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NB unit} 840 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1020 0 0 {name=l57 lab=TAIL}
C {devices/lab_pin.sym} 780 1050 0 0 {name=l58 lab=NB}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 820 1050 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1050 0 0 {name=MT5 L=20 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NB unit} 1040 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1020 0 0 {name=l61 lab=TAIL}
C {devices/lab_pin.sym} 980 1050 0 0 {name=l62 lab=NB}
C {devices/lab_pin.sym} 1020 1080 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1020 1050 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1050 0 0 {name=MT6 L=20 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NB unit} 1240 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l65 lab=TAIL}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l66 lab=NB}
C {devices/lab_pin.sym} 1220 1080 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1050 0 0 {name=MT7 L=20 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NB unit} 1440 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1020 0 0 {name=l69 lab=TAIL}
C {devices/lab_pin.sym} 1380 1050 0 0 {name=l70 lab=NB}
C {devices/lab_pin.sym} 1420 1080 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1420 1050 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1350 0 0 {name=ML10 L=20 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {fixed load: three PB units, 0.75 uA of the 1 uA} 40 1390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l73 lab=X1}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l74 lab=IB}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1350 0 0 {name=ML11 L=20 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {PB unit} 240 1390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1380 0 0 {name=l77 lab=X1}
C {devices/lab_pin.sym} 180 1350 0 0 {name=l78 lab=IB}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1350 0 0 {name=ML12 L=20 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {PB unit} 440 1390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1380 0 0 {name=l81 lab=X1}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l82 lab=IB}
C {devices/lab_pin.sym} 420 1320 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 420 1350 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1350 0 0 {name=ML20 L=20 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {PB unit} 640 1390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1380 0 0 {name=l85 lab=X2}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l86 lab=IB}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1350 0 0 {name=ML21 L=20 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {PB unit} 840 1390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1380 0 0 {name=l89 lab=X2}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l90 lab=IB}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 820 1350 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1350 0 0 {name=ML22 L=20 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {PB unit} 1040 1390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1380 0 0 {name=l93 lab=X2}
C {devices/lab_pin.sym} 980 1350 0 0 {name=l94 lab=IB}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1020 1350 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1350 0 0 {name=MLC1 L=4 W=44 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {load under common-mode control: 5.5 times MCD, 0.25 uA at balance} 1340 1390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1380 0 0 {name=l97 lab=X1}
C {devices/lab_pin.sym} 1280 1350 0 0 {name=l98 lab=CMFB}
C {devices/lab_pin.sym} 1320 1320 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1320 1350 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1350 0 0 {name=MLC2 L=4 W=44 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to MLC1} 1740 1390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 1380 0 0 {name=l101 lab=X2}
C {devices/lab_pin.sym} 1680 1350 0 0 {name=l102 lab=CMFB}
C {devices/lab_pin.sym} 1720 1320 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1720 1350 0 0 {name=l104 lab=VDD}
T {OUTPUT STAGE} 0 1580 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=M3 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {regular Vt: puts X1 near VDD - 0.95 V so the loads keep 0.8 V; gm/gds near 1000} 40 1790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l105 lab=OUTP}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l106 lab=X1}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 1750 0 0 {name=M4 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched to M3} 540 1790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1780 0 0 {name=l109 lab=OUTN}
C {devices/lab_pin.sym} 480 1750 0 0 {name=l110 lab=X2}
C {devices/lab_pin.sym} 520 1720 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 520 1750 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M50 L=20 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two NB units: 0.5 uA, the pull-down slew limit for a 100 mV step} 40 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l113 lab=OUTP}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l114 lab=NB}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=M51 L=20 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NB unit} 240 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l117 lab=OUTP}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l118 lab=NB}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 2000 0 0 {name=M60 L=20 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NB unit} 540 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1970 0 0 {name=l121 lab=OUTN}
C {devices/lab_pin.sym} 480 2000 0 0 {name=l122 lab=NB}
C {devices/lab_pin.sym} 520 2030 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 520 2000 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 2000 0 0 {name=M61 L=20 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NB unit} 740 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 1970 0 0 {name=l125 lab=OUTN}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l126 lab=NB}
C {devices/lab_pin.sym} 720 2030 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 720 2000 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 1750 0 0 {name=RZ1 W=0.35 L=244 model=res_high_po spiceprefix=X mult=1}
T {250 kohm nulling resistor: zero ahead of the output pole} 1040 1790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 1720 0 0 {name=l129 lab=X1}
C {devices/lab_pin.sym} 1000 1780 0 0 {name=l130 lab=Z1}
C {devices/lab_pin.sym} 980 1750 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2000 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=150 MF=1 spiceprefix=X}
T {9 pF Miller capacitor} 1040 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 1970 0 0 {name=l132 lab=OUTP}
C {devices/lab_pin.sym} 1000 2030 0 0 {name=l133 lab=Z1}
C {sky130_fd_pr/res_high_po.sym} 1400 1750 0 0 {name=RZ2 W=0.35 L=244 model=res_high_po spiceprefix=X mult=1}
T {matched to RZ1} 1440 1790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1720 0 0 {name=l134 lab=X2}
C {devices/lab_pin.sym} 1400 1780 0 0 {name=l135 lab=Z2}
C {devices/lab_pin.sym} 1380 1750 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2000 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=150 MF=1 spiceprefix=X}
T {matched to CC1} 1440 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1970 0 0 {name=l137 lab=OUTN}
C {devices/lab_pin.sym} 1400 2030 0 0 {name=l138 lab=Z2}
T {COMMON-MODE FEEDBACK} 0 2230 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=CS1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {0.25 pF sense capacitor; its charge is set while RST is high} 40 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l139 lab=OUTP}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l140 lab=CMS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2400 0 0 {name=CS2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {matched to CS1} 440 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l141 lab=OUTN}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l142 lab=CMS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2400 0 0 {name=MCA L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {sense pair, 45 nA each, small gate load on CMS} 740 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 2370 0 0 {name=l143 lab=CMFB}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l144 lab=CMS}
C {devices/lab_pin.sym} 720 2430 0 0 {name=l145 lab=CT}
C {devices/lab_pin.sym} 720 2400 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2400 0 0 {name=MCB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matched to MCA; VCM sees a gate only} 1040 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l147 lab=CX}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l148 lab=VCM}
C {devices/lab_pin.sym} 1020 2430 0 0 {name=l149 lab=CT}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2150 0 0 {name=MCD L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode on the CMS side: CMS up lifts the load current, X up, outputs down} 740 2190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 2180 0 0 {name=l151 lab=CMFB}
C {devices/lab_pin.sym} 680 2150 0 0 {name=l152 lab=CMFB}
C {devices/lab_pin.sym} 720 2120 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 720 2150 0 0 {name=l154 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2150 0 0 {name=MCX L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to MCD} 1040 2190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2180 0 0 {name=l155 lab=CX}
C {devices/lab_pin.sym} 980 2150 0 0 {name=l156 lab=CX}
C {devices/lab_pin.sym} 1020 2120 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1020 2150 0 0 {name=l158 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 2650 0 0 {name=MCT L=20 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, two in series: about 90 nA} 890 2690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 870 2620 0 0 {name=l159 lab=CT}
C {devices/lab_pin.sym} 830 2650 0 0 {name=l160 lab=NB}
C {devices/lab_pin.sym} 870 2680 0 0 {name=l161 lab=CTS}
C {devices/lab_pin.sym} 870 2650 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 2850 0 0 {name=MCU L=20 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {lower half of the tail} 890 2890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 870 2820 0 0 {name=l163 lab=CTS}
C {devices/lab_pin.sym} 830 2850 0 0 {name=l164 lab=NB}
C {devices/lab_pin.sym} 870 2880 0 0 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 870 2850 0 0 {name=l166 lab=VSS}
T {GAIN CAPACITORS} 2000 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CI1A model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {Cin unit, 1 pF} 2040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l167 lab=INP}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l168 lab=SP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=CI1B model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {Cin unit} 2240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l169 lab=INP}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l170 lab=SP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CI1C model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {Cin unit} 2440 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l171 lab=INP}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l172 lab=SP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CI1D model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {Cin unit} 2640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l173 lab=INP}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l174 lab=SP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=CF1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {Cfb, the same unit: gain 4 set by a count} 2840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l175 lab=OUTN}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l176 lab=SP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 250 0 0 {name=CI2A model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {Cin unit} 2040 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 220 0 0 {name=l177 lab=INN}
C {devices/lab_pin.sym} 2000 280 0 0 {name=l178 lab=SN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 250 0 0 {name=CI2B model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {Cin unit} 2240 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 220 0 0 {name=l179 lab=INN}
C {devices/lab_pin.sym} 2200 280 0 0 {name=l180 lab=SN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 250 0 0 {name=CI2C model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {Cin unit} 2440 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 220 0 0 {name=l181 lab=INN}
C {devices/lab_pin.sym} 2400 280 0 0 {name=l182 lab=SN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 250 0 0 {name=CI2D model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {Cin unit} 2640 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 220 0 0 {name=l183 lab=INN}
C {devices/lab_pin.sym} 2600 280 0 0 {name=l184 lab=SN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 250 0 0 {name=CF2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {Cfb unit} 2840 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2800 220 0 0 {name=l185 lab=OUTP}
C {devices/lab_pin.sym} 2800 280 0 0 {name=l186 lab=SN}
T {RESET
RST high ties both summing nodes to VCMI and shorts OUTP to OUTN, X1 to X2 and CMS to the outputs.
The outputs then settle to VCM through the common-mode loop, so no reset current is drawn from VCM.} 2000 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter for RSTB, minimum size} 2040 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l187 lab=RSTB}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l188 lab=RST}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 750 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverter pull-up} 2040 790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 780 0 0 {name=l191 lab=RSTB}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l192 lab=RST}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l194 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 900 0 0 {name=MRN0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SP to VCMI; narrow and long for low leakage on the held node} 2340 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 870 0 0 {name=l195 lab=SP}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l196 lab=RST}
C {devices/lab_pin.sym} 2320 930 0 0 {name=l197 lab=VCMI}
C {devices/lab_pin.sym} 2320 900 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 750 0 0 {name=MRP0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low Vt: conducts at mid-rail at ss, 1.62 V} 2340 790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 780 0 0 {name=l199 lab=VCMI}
C {devices/lab_pin.sym} 2280 750 0 0 {name=l200 lab=RSTB}
C {devices/lab_pin.sym} 2320 720 0 0 {name=l201 lab=SP}
C {devices/lab_pin.sym} 2320 750 0 0 {name=l202 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 900 0 0 {name=MRN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SN to VCMI} 2740 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 870 0 0 {name=l203 lab=SN}
C {devices/lab_pin.sym} 2680 900 0 0 {name=l204 lab=RST}
C {devices/lab_pin.sym} 2720 930 0 0 {name=l205 lab=VCMI}
C {devices/lab_pin.sym} 2720 900 0 0 {name=l206 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 750 0 0 {name=MRP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to MRP0} 2740 790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 780 0 0 {name=l207 lab=VCMI}
C {devices/lab_pin.sym} 2680 750 0 0 {name=l208 lab=RSTB}
C {devices/lab_pin.sym} 2720 720 0 0 {name=l209 lab=SN}
C {devices/lab_pin.sym} 2720 750 0 0 {name=l210 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1250 0 0 {name=MRN2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {OUTP to OUTN} 2340 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 1220 0 0 {name=l211 lab=OUTP}
C {devices/lab_pin.sym} 2280 1250 0 0 {name=l212 lab=RST}
C {devices/lab_pin.sym} 2320 1280 0 0 {name=l213 lab=OUTN}
C {devices/lab_pin.sym} 2320 1250 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1100 0 0 {name=MRP2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {OUTP to OUTN} 2340 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 1130 0 0 {name=l215 lab=OUTN}
C {devices/lab_pin.sym} 2280 1100 0 0 {name=l216 lab=RSTB}
C {devices/lab_pin.sym} 2320 1070 0 0 {name=l217 lab=OUTP}
C {devices/lab_pin.sym} 2320 1100 0 0 {name=l218 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1250 0 0 {name=MRN3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CMS to OUTP: the sense node reads the output level directly} 2740 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 1220 0 0 {name=l219 lab=CMS}
C {devices/lab_pin.sym} 2680 1250 0 0 {name=l220 lab=RST}
C {devices/lab_pin.sym} 2720 1280 0 0 {name=l221 lab=OUTP}
C {devices/lab_pin.sym} 2720 1250 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1100 0 0 {name=MRP3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {CMS to OUTP} 2740 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 1130 0 0 {name=l223 lab=OUTP}
C {devices/lab_pin.sym} 2680 1100 0 0 {name=l224 lab=RSTB}
C {devices/lab_pin.sym} 2720 1070 0 0 {name=l225 lab=CMS}
C {devices/lab_pin.sym} 2720 1100 0 0 {name=l226 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1250 0 0 {name=MRN4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {X1 to X2, so the output stage does not rail during reset} 3140 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3120 1220 0 0 {name=l227 lab=X1}
C {devices/lab_pin.sym} 3080 1250 0 0 {name=l228 lab=RST}
C {devices/lab_pin.sym} 3120 1280 0 0 {name=l229 lab=X2}
C {devices/lab_pin.sym} 3120 1250 0 0 {name=l230 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 1100 0 0 {name=MRP4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {X1 to X2} 3140 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3120 1130 0 0 {name=l231 lab=X2}
C {devices/lab_pin.sym} 3080 1100 0 0 {name=l232 lab=RSTB}
C {devices/lab_pin.sym} 3120 1070 0 0 {name=l233 lab=X1}
C {devices/lab_pin.sym} 3120 1100 0 0 {name=l234 lab=VDD}
