# Reading noise, attempt 1: single-stage telescopic OTA

Circuit: one telescopic stage, nfet_01v8_lvt pair 80/8 at 0.75 uA a side, nfet_01v8_lvt and pfet_01v8_lvt cascodes 40/8, three PB units as loads, common-mode feedback on the tail, and two nfet_01v8_lvt MOS capacitors of 800/20 on each output (about 237 pF).

Run: development decks at tt_1v80_27C, schematic, with the real bias cell and mux. The loop figures come from the ia_loop bench's circuit, the noise figures from the noise bench's circuit integrated to 10 kHz and to 10 MHz. The scatter is computed from that sample noise with the excitation terms of the kept design's reading_noise runs.

| Figure | Value | Limit |
|---|---|---|
| Closed-loop bandwidth | 1.56 kHz | 1.22 kHz to 2 kHz |
| Open-loop gain | 74.6 dB | 85 dB |
| Input noise, 10 Hz to 10 kHz | 10.8 uVrms | 10 uVrms |
| Noise of one sample, input-referred | 5.5 uV | about 3.5 uV |
| Ratio scatter of one reading, Rx = 10 kohm | 0.058% | 0.045% |
| Ratio scatter of one reading, Rx = 100 kohm | 0.031% | 0.03% |

With the bandwidth set by the output capacitance, the pair's gm falls to what that capacitance allows, and the input noise density rises with it, so the 10 kHz row fails. The lvt devices also give a gm/gds of only 100 to 250 here, which leaves the gain short of 85 dB even with cascodes.
