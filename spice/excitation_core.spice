* Julion excitation core: the two OFAs, the chopper and the reset switches

.subckt excitation_core VDD VSS IB_OFAP IB_OFAN VREFH VREFL FBP FBN BP BN R1 R2 E1 E2
+ K1_N K2 K3 K4 CHA_E1 CHA_E2 CHB_E1 CHB_E2 BYP

* OFAS
* FBP and FBN sense R1 and R2 at the pins, apart from the current paths.
xofap VDD VSS IB_OFAP VREFH FBP BP R1 ofa_pfet
xofan VDD VSS IB_OFAN VREFL FBN N R2 ofa_nfet

* SWITCHES
xchop VSS N BN E1 E2 CHA_E1 CHA_E2 CHB_E1 CHB_E2 BYP chopper
xrst VDD VSS BP BN E1 E2 K1_N K2 K3 K4 reset_switches

.ends excitation_core
