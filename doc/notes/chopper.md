# Chopper

The chopper has five nfet_01v8 switches of 0.55/0.15 with their bodies at VSS. CHA connects N to E1 and BN to E2, CHB connects N to E2 and BN to E1, and BYP joins N and BN. Each switch has its own gate input, driven high (VDD) to close it.

| Switch | Nodes | Gate |
|---|---|---|
| M1 | N, E1 | CHA_E1 |
| M2 | E2, BN | CHA_E2 |
| M3 | N, E2 | CHB_E2 |
| M4 | E1, BN | CHB_E1 |
| M5 | N, BN | BYP |

## Results

On-resistance at 10 uA, with the lower terminal of the switch at 0 V and at +0.12 V:

| Corner | Lower terminal at 0 V | Lower terminal at 0.12 V |
|---|---|---|
| tt_1v80_27C | 2.13 kohm | 2.31 kohm |
| ss_1v62_0C | 2.49 kohm | 2.83 kohm |
| ff_1v98_70C | 2.01 kohm | 2.12 kohm |

At 10 uA a closed switch drops up to 28 mV, which comes off the headroom of the nfet pass device (N side) or of the pfet pass device (BN side).

Off leakage at ff_1v98_70C:
- In a CHOP-low half, with BN and E1 at -0.12 V and N and E2 at 0 V, the three open switches (CHA pair and BYP) and the junctions put 38 pA into BN and E1, about 11 pA for each open switch.
- In a CHOP-high half, with N and E1 at +0.12 V and BN and E2 at 0 V, 1.7 pA leaves N and E1.

## Design notes

- The plan called for minimum-width switches with long channels to cut the leakage at +0.12 V gate-source voltage. In the kit's models a longer channel leaks more, not less, up to several microns: a 0.42 um wide switch leaks 20 pA at L = 0.15, 54 pA at L = 0.5, 45 pA at L = 1 and still 13 pA at L = 8 (ff_1v98_70C, source at -0.12 V, Vds = 0.12 V). A long channel also raises the on-resistance in proportion. The switches therefore use L = 0.15.
- Among the widths near the minimum, 0.55 um leaks less than 0.42 um (11 pA against 20 pA) and has a lower on-resistance (2.8 kohm against 4.0 kohm at ss), because the two widths fall in different model bins. The figures are the model's, and they should be checked against the extracted layout.
