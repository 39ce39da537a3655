v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=FB}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=S}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=D}
T {TAIL BIAS} -40 -420 0 0 0.4 0.4 {}
T {INPUT PAIR AND MIRROR LOAD} 1160 -420 0 0 0.4 0.4 {}
T {SECOND STAGE, NON-INVERTING} -40 430 0 0 0.4 0.4 {}
T {COMPENSATION FROM THE PASS DRAIN} 1960 430 0 0 0.4 0.4 {}
T {PASS DEVICE} 1960 1230 0 0 0.4 0.4 {}
T {Nested Miller: CM1 (with RZ) closes from the pass drain D around the second stage and the pass device,
CM2 from D around the pass device alone. R1 or R2 is the compensated load, so the common mode of R1 and R2
sees one integrator. This schematic must stay identical to the other OFA apart from the pass device.} -40 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MIB0 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {IB diode, two 2/20 units share the 100 nA:
long channels keep the mirror in strong inversion for matching} 60 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=IB}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MIB1 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {second unit of the IB diode} 460 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l6 lab=IB}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l7 lab=IB}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MTAIL L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail 50 nA, one unit beside the diode units:
its match sets the two OFAs' gain-bandwidth match} 860 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l11 lab=IB}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MIN1 L=8 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {input pair, 40/8 in eight fingers, weak inversion: low-Vt for the
tail headroom at VREFL 0.3 V, area for the offset (loop current sigma
1.2% with mismatch against 2.6% at 20/2)} 1260 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l14 lab=n1}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l15 lab=VREF}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l16 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=MIN2 L=8 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {FB on the diode side, so FB to n1 is non-inverting} 1660 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l18 lab=n2}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l19 lab=FB}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l20 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MLD2 L=6 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1:1 mirror load, 96/6 in 8 um fingers: W/L 16 puts n1 and n2 at 0.26 V
at ff_1v98_70C, which leaves the pair 0.19 V at VREFL 0.30 V (16/16 left it
77 mV). L = 6 keeps the output resistance near that of 16/16 (low-Vt nfets
had twice the gds), and the area is more than twice the old for offset and flicker} 1260 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l21 lab=n2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l23 lab=n2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MLD1 L=6 W=96 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror output, same size as MLD2} 1660 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l25 lab=n1}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l27 lab=n2}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M5 L=6 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {second-stage input, 20/6 in 5 um fingers, 0.21 of the load's width
at its length: about 5 nA and the old gm (0.13 uS), which keeps the inner
loop below the pass pole at 100 nA. At 6.6 nA the 1 pC step at 1 Mohm
settled more slowly (1.2% left at 600 us against 0.8%)} 60 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l29 lab=m}
C {devices/lab_pin.sym} 20 630 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l31 lab=n1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M6 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pfet mirror turns the stage non-inverting} 460 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 570 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 420 630 0 1 {name=l34 lab=m}
C {devices/lab_pin.sym} 380 600 0 0 {name=l35 lab=m}
C {devices/lab_pin.sym} 420 600 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M7 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror output, drives the pass gate up} 860 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 570 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 820 630 0 1 {name=l38 lab=g}
C {devices/lab_pin.sym} 780 600 0 0 {name=l39 lab=m}
C {devices/lab_pin.sym} 820 600 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M8 L=6 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink from the diode side, same size as M5:
no offset at n1 = n2, and both halves push the gate the same way} 1260 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l41 lab=g}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l43 lab=n2}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CM1A model=cap_mim_m3_1 W=70.71 L=70.71 MF=1 spiceprefix=X}
T {CM1, four 10 pF units (40 pF) for a gain-bandwidth near 3 kHz.
Bottom plate on n1, because on z its 0.25 pF to the substrate
cost 25 degrees at 1 Mohm in the extracted core} 2060 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 570 0 1 {name=l45 lab=z}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l46 lab=n1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 600 0 0 {name=CM1B model=cap_mim_m3_1 W=70.71 L=70.71 MF=1 spiceprefix=X}
T {10 pF unit} 2360 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2300 570 0 1 {name=l47 lab=z}
C {devices/lab_pin.sym} 2300 630 0 1 {name=l48 lab=n1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 600 0 0 {name=CM1C model=cap_mim_m3_1 W=70.71 L=70.71 MF=1 spiceprefix=X}
T {10 pF unit} 2660 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 570 0 1 {name=l49 lab=z}
C {devices/lab_pin.sym} 2600 630 0 1 {name=l50 lab=n1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 600 0 0 {name=CM1D model=cap_mim_m3_1 W=70.71 L=70.71 MF=1 spiceprefix=X}
T {10 pF unit} 2960 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2900 570 0 1 {name=l51 lab=z}
C {devices/lab_pin.sym} 2900 630 0 1 {name=l52 lab=n1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 900 0 0 {name=RZ1 L=87.5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {RZ, four 87.5 um segments (385 kohm): above 1/gm of the pfet pass
device at 100 nA, so that zero stays left. At 770 kohm a common-mode
charge step at 1 Mohm took 620 us to settle at ss_1v98_0C} 2060 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 870 0 1 {name=l53 lab=z1}
C {devices/lab_pin.sym} 2000 930 0 1 {name=l54 lab=D}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 900 0 0 {name=RZ2 L=87.5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {RZ segment} 2360 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2300 870 0 1 {name=l56 lab=z2}
C {devices/lab_pin.sym} 2300 930 0 1 {name=l57 lab=z1}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 900 0 0 {name=RZ3 L=87.5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {RZ segment} 2660 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 870 0 1 {name=l59 lab=z3}
C {devices/lab_pin.sym} 2600 930 0 1 {name=l60 lab=z2}
C {devices/lab_pin.sym} 2580 900 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 900 0 0 {name=RZ4 L=87.5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {RZ segment} 2960 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2900 870 0 1 {name=l62 lab=z}
C {devices/lab_pin.sym} 2900 930 0 1 {name=l63 lab=z3}
C {devices/lab_pin.sym} 2880 900 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1100 0 0 {name=CM2 model=cap_mim_m3_1 W=38.73 L=38.73 MF=1 spiceprefix=X}
T {CM2, 3 pF: the local loop of the pass device absorbs a charge
step on D within microseconds and shunts the second stage noise.
At 6 pF the margin at 1 Mohm fell to 59 degrees} 2060 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 1070 0 1 {name=l65 lab=g}
C {devices/lab_pin.sym} 2000 1130 0 1 {name=l66 lab=D}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=MPASS L=1 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet pass, 6/1, body at S in a p-well over deep n-well,
so a step of N needs a gate step of Vx as in the pfet OFA} 2060 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l67 lab=D}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l68 lab=S}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l69 lab=g}
C {devices/lab_pin.sym} 2020 1400 0 1 {name=l70 lab=S}
