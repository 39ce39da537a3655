# Excitation noise, attempt 3: second stage at 100 nA

Circuit: as the kept design, with the second stage (M5 to M8) at 100 nA, CM2 20 pF and 1.1 Mohm in series with it.

Run: development decks, schematic. The noise is .noise of the closed loop at the sensor from 10 Hz to 10 kHz with Rx = Rref = 100 kohm at tt_1v80_27C. The margins and the common-mode step come from the OFA loop bench's board at every corner, Rref = 10 kohm and 1 Mohm.

| Figure | Value | Limit |
|---|---|---|
| Excitation noise | 36.2 uVrms | 30 uVrms |
| Ratio scatter of one reading | 0.036% | 0.03% |
| OFA phase margin, small signal | 66 deg or more at every corner | 55 deg |
| 1 pC common-mode step at Rref = 1 Mohm, ss_1v62_0C | limit cycle of 0.4 V | settles within 2% of its peak |

Even at four times the second stage's current of attempt 2 the noise stays above 30 uVrms, and the step drove the pfet pass gate to VDD and the loop into a slewing limit cycle. The kept design returns to about 6 nA in the second stage (51.1 uVrms at tt_1v80_27C). A lower noise needs a larger input gm and compensation capacitance together at a fixed gain-bandwidth, which the area and the 1 Mohm stability do not allow in this OTA.
