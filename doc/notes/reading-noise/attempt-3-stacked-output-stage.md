# Reading noise, attempt 3: the kept design

Circuit: cells/ia.sch as committed. nfet_01v8_lvt pair 80/4 at 1.1 uA a side, a diode of two PB units in series with three loads under common-mode control, four PB units in series copying the diode into each output, two legs of four NB units in series as each sink, and two MOS capacitors of 640/20 on each output (about 188 pF).

Run: `signoff sim signoff/julion.toml reading_noise --corner CORNER --at rx=RX`, schematic IA, mux and bias cell, extracted excitation core. The sample noise of the noise bench is given for comparison.

| Figure | tt_1v80_27C | ss_1v62_0C | ff_1v98_70C | Limit |
|---|---|---|---|---|
| Ratio scatter, Rx = 10 kohm | 0.051% | 0.049% | 0.054% | 0.045% |
| Ratio scatter, Rx = 100 kohm | 0.031% | 0.030% | 0.033% | 0.03% |
| One sample, offset phase | 4.2 uV | 4.0 uV | 4.5 uV | |
| One sample, reference phase | 31.3 uV | 30.2 uV | 33.3 uV | |
| One sample, sensor phase, Rx = 10 kohm | 5.2 uV | 5.0 uV | 5.6 uV | |
| One sample, noise bench (Rx = 50 kohm) | 4.4 uV | 4.2 uV | 4.7 uV | about 3.5 uV |

At Rx = 100 kohm the excitation noise that the OFAs put across Rref and Rx sets the figure (about 31 uV in each of the reference and sensor phases). At Rx = 10 kohm the IA's own noise gives about 0.040% of the 0.051%, mostly the pair's 1/f and thermal noise, and the excitation noise the rest. The IA's share would need a sampled noise near 3.5 uV, which needs either a lower bandwidth than the 1.22 kHz that settling allows, more current in the pair than the 4 uA budget holds, or a lower 1/f noise than this pair gives without loading the summing nodes.
