* Julion excitation core: the two OFAs, the chopper and the reset switches

.subckt excitation_core VDD VSS IB_OFAP IB_OFAN VREFH VREFL BP BN R1 R2 E1 E2
+ K1_N K2 K3 K4 CHA_E1 CHA_E2 CHB_E1 CHB_E2 BYP

* OFAS
xofap VDD VSS IB_OFAP VREFH R1 BP R1 ofa_pfet
xofan VDD VSS IB_OFAN VREFL R2 N R2 ofa_nfet

* SWITCHES
xchop VSS N BN E1 E2 CHA_E1 CHA_E2 CHB_E1 CHB_E2 BYP chopper
xrst VDD VSS BP BN E1 E2 K1_N K2 K3 K4 reset_switches

* ESTIMATED WIRE LOADS
cw_bp BP VSS 60f
cw_bn BN VSS 60f
cw_r1 R1 VSS 40f
cw_r2 R2 VSS 40f
cw_n N VSS 40f
cw_e1 E1 VSS 60f
cw_e2 E2 VSS 60f
cw_vrefh VREFH VSS 20f
cw_vrefl VREFL VSS 20f
.ends excitation_core
