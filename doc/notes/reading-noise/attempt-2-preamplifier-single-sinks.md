# Reading noise, attempt 2: preamplifier and transconductance stage, short output devices

Circuit: nfet_01v8_lvt pair 40/4 at 1 uA a side into a diode of three PB units and two loads under common-mode control, two PB units copying the diode into each output (two thirds of its current), one NB unit as each output sink, and two MOS capacitors of 800/20 on each output.

Run: development decks at tt_1v80_27C, schematic, as in attempt 1. The scatter is computed from the sample noise with the excitation terms of the kept design's reading_noise runs.

| Figure | Value | Limit |
|---|---|---|
| Closed-loop bandwidth | 1.72 kHz | 1.22 kHz to 2 kHz |
| Open-loop gain | 86.5 dB | 85 dB |
| Input noise, 10 Hz to 10 kHz | 12.3 uVrms | 10 uVrms |
| Noise of one sample, input-referred | 7.9 uV | about 3.5 uV |
| Ratio scatter of one reading, Rx = 10 kohm | 0.078% | 0.045% |
| Ratio scatter of one reading, Rx = 100 kohm | 0.032% | 0.03% |

The input pair keeps its density, but the output devices carry a fixed current whose noise reaches the input divided only by the stage's small transconductance. The 1/f noise of the NB-unit sinks alone gave 4.3 uV of the 12.3 uV in the 10 kHz band. The kept design lowers the current of the output branch and stacks the output devices.
