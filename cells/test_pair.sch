v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RESISTOR ARRAY} -40 -200 0 0 0.4 0.4 {}
T {TEST SWITCHES} -40 360 0 0 0.4 0.4 {}
T {Eight res_high_po units of 2.85 x 218.23 um (25.0 kohm at tt) are drawn side by side in one row,
in the order RD1 RREF1 RX1 RREF2 RREF3 RX2 RREF4 RD2, so that Rref_t and Rx_t share one centroid.
The dummies RD1 and RD2 have both ends and the body at VSS.} -40 -160 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 -70 0 0 {name=p2 lab=R1}
C {devices/iopin.sym} -400 -40 0 0 {name=p3 lab=R2}
C {devices/iopin.sym} -400 -10 0 0 {name=p4 lab=E1}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=E2}
C {devices/iopin.sym} -400 50 0 0 {name=p6 lab=TRP}
C {devices/iopin.sym} -400 80 0 0 {name=p7 lab=TRN}
C {devices/iopin.sym} -400 110 0 0 {name=p8 lab=TXP}
C {devices/iopin.sym} -400 140 0 0 {name=p9 lab=TXN}
C {devices/ipin.sym} -400 170 0 0 {name=p10 lab=TST}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=RD1 L=218.23 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 150 0 0 0 {name=RREF1 L=218.23 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -30 0 1 {name=l4 lab=TRP}
C {devices/lab_pin.sym} 150 30 0 1 {name=l5 lab=ref_1}
C {devices/lab_pin.sym} 130 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 0 0 0 {name=RX1 L=218.23 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l7 lab=TXP}
C {devices/lab_pin.sym} 300 30 0 1 {name=l8 lab=x_mid}
C {devices/lab_pin.sym} 280 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 450 0 0 0 {name=RREF2 L=218.23 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 -30 0 1 {name=l10 lab=ref_1}
C {devices/lab_pin.sym} 450 30 0 1 {name=l11 lab=ref_2}
C {devices/lab_pin.sym} 430 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 0 0 0 {name=RREF3 L=218.23 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l13 lab=ref_2}
C {devices/lab_pin.sym} 600 30 0 1 {name=l14 lab=ref_3}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 750 0 0 0 {name=RX2 L=218.23 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -30 0 1 {name=l16 lab=x_mid}
C {devices/lab_pin.sym} 750 30 0 1 {name=l17 lab=TXN}
C {devices/lab_pin.sym} 730 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 0 0 0 {name=RREF4 L=218.23 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l19 lab=ref_3}
C {devices/lab_pin.sym} 900 30 0 1 {name=l20 lab=TRN}
C {devices/lab_pin.sym} 880 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1050 0 0 0 {name=RD2 L=218.23 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 -30 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1050 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l24 lab=VSS}
T {Rref_t = RREF1 to RREF4 (100 kohm), Rx_t = RX1, RX2 (50 kohm)} -40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MS1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5/0.15: R1 is at VREFH, so the
gate drive at ss_1v62_0C is small;
about 3 kohm there} 40 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 470 0 1 {name=l25 lab=R1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l26 lab=TST}
C {devices/lab_pin.sym} 20 530 0 1 {name=l27 lab=TRP}
C {devices/lab_pin.sym} 20 500 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MS2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as MS1} 340 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 470 0 1 {name=l29 lab=TRN}
C {devices/lab_pin.sym} 280 500 0 0 {name=l30 lab=TST}
C {devices/lab_pin.sym} 320 530 0 1 {name=l31 lab=R2}
C {devices/lab_pin.sym} 320 500 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MS3 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.55/0.15 like the chopper:
E1 goes to -0.12 V in normal
operation, so leakage counts} 640 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 470 0 1 {name=l33 lab=E1}
C {devices/lab_pin.sym} 580 500 0 0 {name=l34 lab=TST}
C {devices/lab_pin.sym} 620 530 0 1 {name=l35 lab=TXP}
C {devices/lab_pin.sym} 620 500 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MS4 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as MS3} 940 550 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 470 0 1 {name=l37 lab=TXN}
C {devices/lab_pin.sym} 880 500 0 0 {name=l38 lab=TST}
C {devices/lab_pin.sym} 920 530 0 1 {name=l39 lab=E2}
C {devices/lab_pin.sym} 920 500 0 1 {name=l40 lab=VSS}
