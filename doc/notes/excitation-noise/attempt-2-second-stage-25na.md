# Excitation noise, attempt 2: second stage at 25 nA

Circuit: as the kept design, with the second stage (M5 to M8) at 25 nA and CM2 from 4 pF to 8 pF.

Run: development decks at tt_1v80_27C, schematic. The noise is .noise of the closed loop at the sensor from 10 Hz to 10 kHz with Rx = Rref = 100 kohm, and the margins come from the OFA loop bench's board at Rref = 10 kohm and 1 Mohm.

| Figure | Value | Limit |
|---|---|---|
| Excitation noise | 42.7 to 47.2 uVrms | 30 uVrms |
| Ratio scatter of one reading | 0.043% to 0.047% | 0.03% |
| OFA phase margin at Rref = 1 Mohm | 15 to 52 deg | 55 deg |

The noise fell but stayed above the limit, and the loop became unstable at 1 Mohm. The inner loop of the second stage, the pass device and CM2 crossed near 10 kHz to 25 kHz, where the pass device's pole gm/C of R1 or R2 sits at 100 nA of loop current. A nulling resistor in series with CM2 made that loop ring at 1 MHz at 10 uA instead.
