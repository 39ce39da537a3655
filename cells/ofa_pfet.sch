v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS AND CASCODE REFERENCES} -40 -420 0 0 0.4 0.4 {}
T {INPUT PAIR AND LOADS} 1160 -420 0 0 0.4 0.4 {}
T {OUTPUT MIRRORS, CASCODED} -40 430 0 0 0.4 0.4 {}
T {ADAPTIVE TAIL} -40 1230 0 0 0.4 0.4 {}
T {MILLER FROM THE PASS DRAIN} 1960 430 0 0 0.4 0.4 {}
T {PASS DEVICE} 1960 1230 0 0 0.4 0.4 {}
T {The Miller capacitor closes around the pass device (D to its gate), so R1's pin capacitance is the
compensated load and the common mode of R1 and R2 sees one integrator. Unity-gain frequency about 7.5 kHz (tt).
The gate is the first stage's output, so the gain from FB to the gate (about 80 dB) comes from the cascodes.
This schematic must stay identical to ofa_nfet apart from the pass device.} -40 -560 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=FB}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=S}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=D}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MIB L=8 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {IB diode, 100 nA in four 2/8 fingers:
25 nA is the mirror unit} 60 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MTAIL L=8 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail 50 nA, two unit fingers. Its match to MIB
sets the gain-bandwidth match of the two OFAs} 460 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MCB1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one unit, 25 nA for the cascode references} 860 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l11 lab=vbn}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCB2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak diode: VBN about 0.58 V leaves
the nfet mirrors 0.12 V} 60 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 lab=vbn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MCB3 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copies 25 nA into MCB4} 460 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MCB4 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak diode: VBP about VDD - 1.0 V,
which leaves the pfet mirrors 0.15 V} 860 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 820 30 0 1 {name=l23 lab=vbp}
C {devices/lab_pin.sym} 820 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MIN1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt pair in its own well at the tail:
VREF up to 0.7 V leaves the tail 0.4 V at ss} 1260 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l26 lab=VREF}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l27 lab=n1}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l28 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=MIN2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {FB side: the gate follows FB} 1660 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l30 lab=FB}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l31 lab=n2}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l32 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MLD1 L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four 4/4 fingers; each copy is one finger (I/4).
Large area for matching, which sets the gain-bandwidth;
W/L 1 keeps n1 and n2 low for the pair at VREF 0.3 V} 1260 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l33 lab=n1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 lab=n1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MLD2 L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as MLD1} 1660 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l37 lab=n2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l38 lab=n2}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MC1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {I1/4 to the pfet mirror} 60 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l41 lab=c5}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=n1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MC1C L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, so that MC1 sees the drain voltage of MON} 60 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 870 0 1 {name=l45 lab=n7}
C {devices/lab_pin.sym} -20 900 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 20 930 0 1 {name=l47 lab=c5}
C {devices/lab_pin.sym} 20 900 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MF1C L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {low-voltage cascode diode with MF1} 460 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 870 0 1 {name=l49 lab=c7}
C {devices/lab_pin.sym} 380 900 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 420 930 0 1 {name=l51 lab=n7}
C {devices/lab_pin.sym} 420 900 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MF1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pfet mirror unit, 2/8} 460 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 570 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=n7}
C {devices/lab_pin.sym} 420 630 0 1 {name=l55 lab=c7}
C {devices/lab_pin.sym} 420 600 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MOP L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sources I1/4 into the gate node} 860 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 570 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=n7}
C {devices/lab_pin.sym} 820 630 0 1 {name=l59 lab=c8}
C {devices/lab_pin.sym} 820 600 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MOPC L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output cascode; the gate swings 0.25 V
to VDD - 0.25 V} 860 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 870 0 1 {name=l61 lab=c8}
C {devices/lab_pin.sym} 780 900 0 0 {name=l62 lab=vbp}
C {devices/lab_pin.sym} 820 930 0 1 {name=l63 lab=g}
C {devices/lab_pin.sym} 820 900 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MONC L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output cascode} 1260 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l65 lab=g}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l67 lab=c6}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MON L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sinks I2/4 from the gate node} 1260 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l70 lab=n2}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l71 lab=c6}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CM model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {2.05 pF: unity gain near 7.5 kHz with
the first stage's 0.1 uS} 2060 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 570 0 1 {name=l73 lab=g}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l74 lab=z}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 900 0 0 {name=RZ L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
T {111 kohm. Larger values put a pole with the gate
capacitance inside the local loop and ring at 10 uA} 2060 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 870 0 1 {name=l75 lab=z}
C {devices/lab_pin.sym} 2000 930 0 1 {name=l76 lab=D}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MC2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {I2/4 to a pfet copy, built like the I1 path
so that both rectifiers see the same errors} 60 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l78 lab=c4c}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l79 lab=n2}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l81 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MC2C L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as MC1C} 60 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l82 lab=n11}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l83 lab=vbn}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l84 lab=c4c}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l85 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1700 0 0 {name=MF2C L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as MF1C} 460 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1670 0 1 {name=l86 lab=c11}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l87 lab=vbp}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l88 lab=n11}
C {devices/lab_pin.sym} 420 1700 0 1 {name=l89 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MF2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as MF1} 460 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l91 lab=n11}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l92 lab=c11}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l93 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1700 0 0 {name=MR1N L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {rectifier 1 sinks I1/4} 860 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1670 0 1 {name=l94 lab=p1}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l95 lab=n1}
C {devices/lab_pin.sym} 820 1730 0 1 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 820 1700 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MR1P L=8 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sources 1.5 x I2/4: no boost until
I1 > 1.5 I2 (about 15 mV of error)} 860 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l99 lab=n11}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l100 lab=p1}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l101 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=MR1D L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {takes the excess} 1260 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l103 lab=p1}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l104 lab=p1}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l105 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MBST1 L=8 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4 x the excess into the tail} 1660 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l107 lab=p1}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l108 lab=tail}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l109 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 2300 0 0 {name=MR2N L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {rectifier 2 sinks I2/4} 860 2340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 2270 0 1 {name=l110 lab=p2}
C {devices/lab_pin.sym} 780 2300 0 0 {name=l111 lab=n2}
C {devices/lab_pin.sym} 820 2330 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 820 2300 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=MR2P L=8 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sources 1.5 x I1/4} 860 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l115 lab=n7}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l116 lab=p2}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l117 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=MR2D L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as MR1D} 1260 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l119 lab=p2}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l120 lab=p2}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l121 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2000 0 0 {name=MBST2 L=8 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as MBST1} 1660 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1970 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l123 lab=p2}
C {devices/lab_pin.sym} 1620 2030 0 1 {name=l124 lab=tail}
C {devices/lab_pin.sym} 1620 2000 0 1 {name=l125 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=MPASS L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {well at S. W/L 200 keeps the gate at 0.28 V or more
at 10 uA with BP at 1.28 V (ss); 2.4 uS at 100 nA} 2060 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l126 lab=S}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l127 lab=g}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l128 lab=D}
C {devices/lab_pin.sym} 2020 1400 0 1 {name=l129 lab=S}
