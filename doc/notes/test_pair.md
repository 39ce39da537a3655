# Test pair

The test pair contains eight res_high_po units of 2.85 um by 218.23 um (the kit's fixed-width res_high_po_2p85) in one row, in the order RD1 RREF1 RX1 RREF2 RREF3 RX2 RREF4 RD2. Rref_t is RREF1 to RREF4 in series between TRP and TRN, and Rx_t is RX1 and RX2 in series between TXP and TXN, so both share one centroid. The dummies RD1 and RD2 have both ends and the body at VSS, and every unit's body is at VSS.

TST closes four nfet_01v8 switches: R1 to TRP and TRN to R2 (5/0.15), E1 to TXP and TXN to E2 (0.55/0.15).

## Results

| Figure | tt_1v80_27C | ss_1v62_0C | ff_1v98_70C |
|---|---|---|---|
| Unit resistance | 25.00 kohm | 27.99 kohm | 21.91 kohm |
| Rx_t / Rref_t | 0.499999 | 0.499999 | 0.499999 |
| Test current (R1 - R2 = 100 mV) | 0.99 uA | 0.87 uA | 1.13 uA |
| R1 to TRP switch | 0.32 kohm | 1.75 kohm | 0.24 kohm |
| TRN to R2 switch | 0.27 kohm | 0.71 kohm | 0.23 kohm |
| Leakage into E1, TST low, E1 at -0.12 V | 0.5 pA | 0.1 pA | 6.7 pA |

With mismatch at tt (30 seeds), Rx_t / Rref_t has a mean of 0.50004 and a sigma of 0.068%.

## Design notes

- The R1 and R2 switches first used 0.55/0.15. R1 sits at VREFH (0.70 V at ss_1v62_0C), which leaves such a switch barely on (72 kohm at 1 uA). The ratio does not depend on it, but the test current and signal would drop by almost half. They are now 5/0.15. Their leakage does not matter, because TRP and TRN float while TST is low and the gate-source voltage is then below -0.3 V.
