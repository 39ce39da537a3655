# Excitation noise, attempt 1: second stage at 6 nA

Circuit: both OFAs on the two-stage Miller OTA, second stage (M5 to M8) at about 6 nA, CM1 30 pF with its nulling resistor, CM2 2 pF, first-stage loads 8/8.

Run: development deck of the closed loop, .noise at the sensor from 10 Hz to 10 kHz, Rx = Rref = 100 kohm, tt_1v80_27C, schematic.

| Figure | Value | Limit |
|---|---|---|
| Excitation noise | 57.5 uVrms | 30 uVrms |
| Ratio scatter of one reading | 0.058% | 0.03% |

The kept design has loads of 16/16 and CM1 at 40 pF with the same second stage (51.1 uVrms, excitation_noise bench), and in it the second stages give most of the noise. Attempts 2 and 3 therefore raised the second stage's current.
