# Reset switches

K1 is a pfet_01v8 from VDD to BP (seven fingers of 7/0.25, gate K1_N, low to close). K3 is an nfet_01v8 from BN to VSS (7/0.15). K2 and K4 clamp E1 and E2 to VSS and are 0.55/0.15 nfet_01v8, like the chopper switches. K1 and K3 are sized only for the recharge of C3 in the seven cycles during which both are closed.

## Results

| Figure | tt_1v80_27C | ss_1v62_0C | ff_1v98_70C |
|---|---|---|---|
| K1 on-resistance (100 uA) | 115 ohm | 144 ohm | 99 ohm |
| K3 on-resistance (100 uA) | 129 ohm | 142 ohm | 135 ohm |
| K1 off, BP 0.1 V below VDD | 0.1 pA | 0.1 pA | 2.1 pA |
| K3 off, BN at -0.12 V | 5.5 pA | 0.9 pA | 64.7 pA |
| K2 off, E1 at -0.12 V | 0.7 pA | 0.1 pA | 11.4 pA |

C3 recharge, with C3 (220 nF) starting 189 mV below VDD and K3 and K1 driven by sky130_fd_sc_hd__buf_1 cells in the sequence of the dead time: C3 is within 1.7 mV (tt), 3.0 mV (ss) and 1.5 mV (ff) of VDD when K1 opens.

K4 sees no leakage of its own, because E2 stays near VSS, and a current into E2 does not pass through the sensor.

## Design notes

- A K1 of 24/0.15 (192 ohm at ss_1v62_0C) leaks 3.1 nA into BP at ff_1v98_70C with BP 0.1 V below VDD, against 2 pA for the 49/0.25 used here. In a CHOP-low half the sensor current is what C3 draws back through BN, so a leakage into BP is taken from it. K1 therefore uses L = 0.25 and is wider for the same on-resistance.
- K3 at 7/0.15 leaks 65 pA at ff_1v98_70C, the largest share of the 0.2 nA leakage budget on the loop nodes. Two devices in series (14/0.15 each) gave 58 pA, which does not justify four times the area. The 7 um finger falls in the model bin with the lowest leakage per micron (9 pA/um, against 57 pA/um to 83 pA/um for 3 um and 5 um fingers), so a K3 built from narrower fingers would leak several times more.
- The total leakage of this cell, the chopper and the test pair into BP, BN and E1 in a CHOP-low half at ff_1v98_70C is about 123 pA. The IA input mux and the OFA pass devices share the remaining 77 pA of the budget.
