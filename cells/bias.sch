v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IBIAS MIRROR} -40 420 0 0 0.4 0.4 {}
T {FOLLOWER SOURCES} 2840 20 0 0 0.4 0.4 {}
T {VREFL AND VREFH FOLLOWERS} 3200 420 0 0 0.4 0.4 {}
T {VCM DIVIDER} 4040 -60 0 0 0.4 0.4 {}
T {Mirror devices are identical single-finger units, because the kit's long-channel models
do not scale with nf. Ratios come from the number of units.} -40 960 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -70 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -400 -10 0 0 {name=p4 lab=VEX}
C {devices/opin.sym} -400 20 0 0 {name=p5 lab=VREFH}
C {devices/opin.sym} -400 50 0 0 {name=p6 lab=VREFL}
C {devices/opin.sym} -400 80 0 0 {name=p7 lab=VCM}
C {devices/iopin.sym} -400 110 0 0 {name=p8 lab=IB_OFAP}
C {devices/iopin.sym} -400 140 0 0 {name=p9 lab=IB_OFAN}
C {devices/iopin.sym} -400 170 0 0 {name=p10 lab=IB_IA}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 630 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 600 0 0 {name=M2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 570 0 1 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 100 600 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 140 630 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 140 600 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=M3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 1 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 220 600 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 260 630 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 260 600 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=M4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 570 0 1 {name=l13 lab=IBIAS}
C {devices/lab_pin.sym} 340 600 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 380 630 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 380 600 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=M5 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 1 {name=l17 lab=IBIAS}
C {devices/lab_pin.sym} 460 600 0 0 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 500 630 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 500 600 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M6 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l21 lab=IBIAS}
C {devices/lab_pin.sym} 580 600 0 0 {name=l22 lab=IBIAS}
C {devices/lab_pin.sym} 620 630 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M7 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 1 {name=l25 lab=IBIAS}
C {devices/lab_pin.sym} 700 600 0 0 {name=l26 lab=IBIAS}
C {devices/lab_pin.sym} 740 630 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 740 600 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=M8 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 1 {name=l29 lab=IBIAS}
C {devices/lab_pin.sym} 820 600 0 0 {name=l30 lab=IBIAS}
C {devices/lab_pin.sym} 860 630 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 860 600 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=M9 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l33 lab=IBIAS}
C {devices/lab_pin.sym} 940 600 0 0 {name=l34 lab=IBIAS}
C {devices/lab_pin.sym} 980 630 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 980 600 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=M10 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l37 lab=IBIAS}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l38 lab=IBIAS}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1100 600 0 1 {name=l40 lab=VSS}
T {M1 to M10: diode, 10 units of 0.5/20
at 50 nA, Vov near 0.2 V for matching} 0 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M11 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l41 lab=IB_OFAP}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l42 lab=IBIAS}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l43 lab=ofap_mid}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 600 0 0 {name=M12 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 570 0 1 {name=l45 lab=IB_OFAP}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l46 lab=IBIAS}
C {devices/lab_pin.sym} 1340 630 0 1 {name=l47 lab=ofap_mid}
C {devices/lab_pin.sym} 1340 600 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=M13 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l49 lab=IB_OFAP}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l50 lab=IBIAS}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l51 lab=ofap_mid}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=M14 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l53 lab=IB_OFAP}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l54 lab=IBIAS}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l55 lab=ofap_mid}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M15 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l57 lab=ofap_mid}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l58 lab=IBIAS}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 800 0 0 {name=M16 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 770 0 1 {name=l61 lab=ofap_mid}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l62 lab=IBIAS}
C {devices/lab_pin.sym} 1340 830 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1340 800 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 800 0 0 {name=M17 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 770 0 1 {name=l65 lab=ofap_mid}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l66 lab=IBIAS}
C {devices/lab_pin.sym} 1460 830 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1460 800 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 800 0 0 {name=M18 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l69 lab=ofap_mid}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l70 lab=IBIAS}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l72 lab=VSS}
T {M11 to M18: 100 nA from four pairs
in series (2/40 in all), so IB_OFAP and
IB_OFAN match to about 1% (sigma)} 1200 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=M19 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l73 lab=IB_OFAN}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l74 lab=IBIAS}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l75 lab=ofan_mid}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M20 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l77 lab=IB_OFAN}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l78 lab=IBIAS}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l79 lab=ofan_mid}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 600 0 0 {name=M21 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l81 lab=IB_OFAN}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l82 lab=IBIAS}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l83 lab=ofan_mid}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2040 600 0 0 {name=M22 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 570 0 1 {name=l85 lab=IB_OFAN}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l86 lab=IBIAS}
C {devices/lab_pin.sym} 2060 630 0 1 {name=l87 lab=ofan_mid}
C {devices/lab_pin.sym} 2060 600 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 800 0 0 {name=M23 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 770 0 1 {name=l89 lab=ofan_mid}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l90 lab=IBIAS}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1700 800 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M24 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l93 lab=ofan_mid}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l94 lab=IBIAS}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 800 0 0 {name=M25 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 770 0 1 {name=l97 lab=ofan_mid}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l98 lab=IBIAS}
C {devices/lab_pin.sym} 1940 830 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1940 800 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2040 800 0 0 {name=M26 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 770 0 1 {name=l101 lab=ofan_mid}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l102 lab=IBIAS}
C {devices/lab_pin.sym} 2060 830 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2060 800 0 1 {name=l104 lab=VSS}
T {M19 to M26: copy of M11 to M18} 1680 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 600 0 0 {name=M27 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 570 0 1 {name=l105 lab=IB_IA}
C {devices/lab_pin.sym} 2140 600 0 0 {name=l106 lab=IBIAS}
C {devices/lab_pin.sym} 2180 630 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2180 600 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2280 600 0 0 {name=M28 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 570 0 1 {name=l109 lab=IB_IA}
C {devices/lab_pin.sym} 2260 600 0 0 {name=l110 lab=IBIAS}
C {devices/lab_pin.sym} 2300 630 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2300 600 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M29 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l113 lab=IB_IA}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l114 lab=IBIAS}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 600 0 0 {name=M30 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 570 0 1 {name=l117 lab=IB_IA}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l118 lab=IBIAS}
C {devices/lab_pin.sym} 2540 630 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2540 600 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2640 600 0 0 {name=M31 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 570 0 1 {name=l121 lab=IB_IA}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l122 lab=IBIAS}
C {devices/lab_pin.sym} 2660 630 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2660 600 0 1 {name=l124 lab=VSS}
T {M27 to M31: 250 nA} 2160 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 600 0 0 {name=M32 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 570 0 1 {name=l125 lab=pgate}
C {devices/lab_pin.sym} 2740 600 0 0 {name=l126 lab=IBIAS}
C {devices/lab_pin.sym} 2780 630 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 2780 600 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2880 600 0 0 {name=M33 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 570 0 1 {name=l129 lab=pgate}
C {devices/lab_pin.sym} 2860 600 0 0 {name=l130 lab=IBIAS}
C {devices/lab_pin.sym} 2900 630 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2900 600 0 1 {name=l132 lab=VSS}
T {M32, M33: 100 nA
into the pfet diode} 2760 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 200 0 0 {name=M34 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 170 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 2860 200 0 0 {name=l134 lab=pgate}
C {devices/lab_pin.sym} 2900 230 0 1 {name=l135 lab=pgate}
C {devices/lab_pin.sym} 2900 200 0 1 {name=l136 lab=VDD}
T {M34: diode, unit 1/20 at 100 nA.
M35 to M38 stay saturated with
VREFH at 0.7 V and VDD at 1.62 V} 2840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 200 0 0 {name=M35 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 170 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 3100 200 0 0 {name=l138 lab=pgate}
C {devices/lab_pin.sym} 3140 230 0 1 {name=l139 lab=VREFL}
C {devices/lab_pin.sym} 3140 200 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3240 200 0 0 {name=M36 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3260 170 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l142 lab=pgate}
C {devices/lab_pin.sym} 3260 230 0 1 {name=l143 lab=VREFL}
C {devices/lab_pin.sym} 3260 200 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3360 200 0 0 {name=M37 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 170 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 3340 200 0 0 {name=l146 lab=pgate}
C {devices/lab_pin.sym} 3380 230 0 1 {name=l147 lab=VREFH}
C {devices/lab_pin.sym} 3380 200 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3480 200 0 0 {name=M38 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 170 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 3460 200 0 0 {name=l150 lab=pgate}
C {devices/lab_pin.sym} 3500 230 0 1 {name=l151 lab=VREFH}
C {devices/lab_pin.sym} 3500 200 0 1 {name=l152 lab=VDD}
T {M35, M36: 200 nA to VREFL
M37, M38: 200 nA to VREFH} 3120 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3240 600 0 0 {name=M39 L=8 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3260 570 0 1 {name=l153 lab=VREFL}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 3260 630 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 3260 600 0 1 {name=l156 lab=VREFL}
T {M39: 24/8 at 200 nA in its own n-well,
centred in the VREFL window: 0.303 V at
ff_1v98_70C, 0.597 V at ss_1v62_0C.
Large area for 1 mV sigma} 3200 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3480 600 0 0 {name=M40 L=8 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3500 570 0 1 {name=l157 lab=VREFH}
C {devices/lab_pin.sym} 3460 600 0 0 {name=l158 lab=VEX}
C {devices/lab_pin.sym} 3500 630 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 3500 600 0 1 {name=l160 lab=VREFH}
T {M40: copy of M39 in its
own n-well, so VREFH - VREFL
= VEX} 3480 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 600 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3700 570 0 1 {name=l161 lab=VREFL}
C {devices/lab_pin.sym} 3700 630 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3850 600 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3850 570 0 1 {name=l163 lab=VREFH}
C {devices/lab_pin.sym} 3850 630 0 1 {name=l164 lab=VSS}
T {C1, C2: 1 pF each, equal, hold
the references against the kick
of the OTA input pairs} 3680 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 100 0 0 {name=M41 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4120 70 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 4080 100 0 0 {name=l166 lab=VCM}
C {devices/lab_pin.sym} 4120 130 0 1 {name=l167 lab=vcm_high}
C {devices/lab_pin.sym} 4120 100 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 300 0 0 {name=M42 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4120 270 0 1 {name=l169 lab=vcm_high}
C {devices/lab_pin.sym} 4080 300 0 0 {name=l170 lab=VCM}
C {devices/lab_pin.sym} 4120 330 0 1 {name=l171 lab=VCM}
C {devices/lab_pin.sym} 4120 300 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 500 0 0 {name=M43 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4120 470 0 1 {name=l173 lab=VCM}
C {devices/lab_pin.sym} 4080 500 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 4120 530 0 1 {name=l175 lab=vcm_low}
C {devices/lab_pin.sym} 4120 500 0 1 {name=l176 lab=VCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 700 0 0 {name=M44 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4120 670 0 1 {name=l177 lab=vcm_low}
C {devices/lab_pin.sym} 4080 700 0 0 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 4120 730 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 4120 700 0 1 {name=l180 lab=VCM}
T {M41 to M44: four equal 0.42/20 devices. Each
half sits in the well of its own source, so
VCM = VDD/2 by symmetry; 45 nA at tt} 4160 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 400 0 0 {name=C3 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4400 370 0 1 {name=l181 lab=VCM}
C {devices/lab_pin.sym} 4400 430 0 1 {name=l182 lab=VSS}
T {C3: 2 pF, takes the charge of the
amplifier's reset switches} 4380 460 0 0 0.2 0.2 {}
