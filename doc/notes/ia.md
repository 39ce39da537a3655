# Instrumentation amplifier and input mux

## Design

The IA is a fully differential two-stage Miller OTA inside a capacitive gain stage. Each input drives its summing node through four 1 pF MIM units (Cin = 4 pF), and one unit of the same size feeds back from the opposite output (Cfb = 1 pF), so the gain of 4 is set by a count of matched units.

- Stage 1 is an nfet_01v8_lvt pair (W/L 40/4, 1 uA each) with a 2 uA tail and pfet_01v8_lvt loads in strong inversion. We chose pMOS loads because their 1/f noise in this kit is about ten times lower than that of nMOS sources of the same size and current.
- Stage 2 is a regular-Vt pfet_01v8 common-source device per side with a 0.5 uA nMOS sink. The regular Vt places the stage-1 outputs X1 and X2 near VDD - 0.95 V, which leaves the loads about 0.8 V at every corner.
- Miller compensation uses a 9 pF MIM capacitor with a 250 kohm res_high_po nulling resistor per side.
- Common-mode feedback senses the outputs through two 0.25 pF MIM capacitors onto CMS. A small nMOS pair compares CMS with VCM and steers a quarter of each stage-1 load. VCM only drives two gates.

Mirror ratios are made from identical copies (one PB unit of 2.5/20 pfet_01v8_lvt and one NB unit of 0.8/20 nfet_01v8), because the kit bins its models by total width and a device with more fingers lands in another bin.

### Reset

RST closes five transmission gates:

| Gate | Joins |
|---|---|
| MRN0/MRP0, MRN1/MRP1 | SP and SN to VCMI |
| MRN2/MRP2 | OUTP to OUTN |
| MRN3/MRP3 | CMS to OUTP |
| MRN4/MRP4 | X1 to X2 |

VCMI is made inside the cell from VCM by a pMOS follower and an nMOS follower (about 0.85 V at every corner, 90 nA). The outputs are not tied to VCM. They are shorted together and the common-mode loop, which reads them directly through MRN3 during reset, brings them to VCM. When RST falls, the summing nodes, CMS and the sense capacitors keep the reset charge for the whole chop period. No current is drawn from VCM at any time, which matters because the bias cell builds VCM from a diode stack with nanoampere current.

### Mux

All switches are nfet_01v8 with L = 0.18 um and the body on VSS. The sensor pair (MPS, MNS) is 1 um wide, about 1.3 kohm near 0 V at ss_1v62_0C. Every other switch is 0.42 um wide, about 80 kohm at 0.7 V at ss_1v62_0C, which settles the 4 pF input in about 1 us.

The channel length is set by leakage. In a CHOP-low half SENSEP falls to -Vx (down to -0.12 V), and in the sensor phase INP follows it through MPS, so every open switch on INP sees up to +0.12 V between gate and source. In the kit's models the 0.18 um bin leaks a third or less of what L = 0.15 um or L = 1 um leaks at these widths:

| W/L (um) | Leakage, ff_1v98_70C | On-resistance at 0 V, ss_1v62_0C | On-resistance at 0.7 V, ss_1v62_0C |
|---|---|---|---|
| 1.5/1 | 61 pA | 3.0 kohm | 19 kohm |
| 0.42/1 | 51 pA | 12.6 kohm | 77 kohm |
| 0.42/0.15 | 59 pA | 3.4 kohm | 128 kohm |
| 1/0.15 | 161 pA | 1.1 kohm | 19 kohm |
| 0.42/0.18 | 18 pA | 3.7 kohm | 78 kohm |
| 1/0.18 | 17 pA | 1.3 kohm | 21 kohm |

The leakage is for a single device with its source at -0.12 V, gate and body at 0 V and drain at 0.6 V. The on-resistance is at 10 mV across the switch with 1.62 V on the gate. These are the model's figures, and the bins must be checked against the extracted layout and silicon.

The sequencer changes the pair at cycle 2 of the dead time, after both sides of the chopper are open, so the charge that the 8 pF of IA input takes from the new pair finds no path through the sensor.

## Results

Schematic, from `signoff sim signoff/julion.toml BENCH --corner CORNER` with the real bias cell.

| Figure | tt_1v80_27C | ss_1v62_0C | ff_1v98_70C |
|---|---|---|---|
| pm_dm_deg | 99.0 | 108.4 | 88.4 |
| pm_cm_deg | 75.4 | 84.1 | 65.3 |
| aol_pos_db, aol_neg_db | 95.1 | 92.9 | 95.4 |
| gain_10mv | 3.9995 | 3.9993 | 3.9995 |
| gain_diff_pct | 0.0005 | 0.0049 | 0.0003 |
| noise_uvrms | 7.90 | 7.30 | 8.85 |

The noise at tt splits into 6.5 uV of OTA thermal noise, 3.5 uV of OTA flicker noise, 0.6 uV from the mux's sensor pair and 2.9 uV from the 50 kohm Rx itself. The thermal part is above its 4 uV share of the budget and the flicker part well below its 6 uV share. The total meets the specification's 10 uV.

Supply current of the cell from VDD, including the 250 nA reference diode, is 3.73 uA at tt, 3.68 uA at ss and 3.79 uA at ff (mean over a held chop period).

With the reset open for 3.8 ms at ff_1v98_70C the summing nodes drift together by 0.27 mV. The drift is common mode in the schematic. Its differential part under mismatch repeats in every phase and is removed with Voff.

The function bench prints the worst |I(Rref) - I(Rx)| over its twelve STROBEs as loop_leakage_pa, with Rref = 100 kohm. The budget for every leak into SENSEP and the loop nodes together is 200 pA at ff_1v98_70C.

| Excitation core | Rx = 10 kohm | Rx = 31.6 kohm | Rx = 100 kohm |
|---|---|---|---|
| Schematic | 28 pA | 35 pA | 134 pA |
| Extracted layout | 22 pA | 30 pA | 134 pA |

The worst case is the sensor phase of a CHOP-low half at Rx = 100 kohm, where SENSEP sits at -0.1 V. The offset phase of the same runs reads about 110 pA, so the mux adds about 24 pA in the sensor phase. The rest is mostly the open switches of the excitation core (K3 alone about 23 pA) and the test pair on BN and E1, and the displacement current of the pin capacitance. Before the change the schematic run read 200 pA.

## Failures met and their fixes

- A single-stage folded cascode with a pMOS input pair reached only 74 dB of open-loop gain and 12 uV of noise. The nMOS folding sinks had to carry 1.5 uA with 0.3 V of headroom, so they sat near triode and their 1/f noise dominated. We moved to two stages with an nMOS input pair and pMOS loads.
- Mirror ratios came out 15% to 40% off. The models are binned by total width, so a diode of one finger and a mirror of ten fingers used different parameter sets. Ratioed devices are now copies of one unit, or share one bin.
- nfet_01v8 at W/L 0.42/20 and 1/1 stops ngspice at ss_1v62_0C with a negative Pclm, and 0.84/2 does the same at ff_1v98_70C. No device uses these sizes.
- Resetting the summing nodes to the outputs left a second DC solution with the outputs and the nMOS pair at 0 V. The summing nodes now reset to VCMI, which holds the pair on.
- Resetting the outputs to VCM would have pulled the bias cell's VCM by the OTA's output current and by the reset charge. The outputs are now shorted together and set by the common-mode loop.
- With a low-Vt output device the stage-1 outputs rose to VDD - 0.29 V at ff_1v98_70C, the loads left saturation and the gain fell to 72 dB. The output devices are now pfet_01v8.
- The common-mode loop showed a second pole below 100 Hz. Output common mode reached the summing nodes through Cfb and the pair's tail, which had 0.28 V and little output resistance, and fed back with the wrong sign. Raising VCMI by 0.1 V (follower MSF at W/L 1/4) gave the tail 0.34 V and removed it.
- A 100 mV input step put the amplifier into a sustained large-signal oscillation when each output sink carried 0.25 uA. The pMOS output device slewed up much faster than the sink pulled down, so the output common mode ran away. The sinks now carry 0.5 uA, and the tail went from 2.5 uA to 2 uA to stay inside 4 uA.
- At ff_1v98_70C with SENSEP at -0.12 V (sensor phase, CHOP low) the mux leaked 0.37 nA into SENSEP with 1.5 um reference switches, and 0.30 nA once they were narrowed to 0.42 um. The budget is 0.2 nA for every leak into SENSEP and the loop nodes together, and the function bench read 200 pA between I(Rref) and I(Rx) at Rx = 100 kohm. Almost all of the mux's share was subthreshold current of the six open switches on INP (23 pA to 27 pA each at L = 1 um), which reaches SENSEP through the closed sensor switch. The junctions of INP gave less than 10 pA. Longer channels leak more in this kit, but the 0.18 um bin leaks about a third as much as L = 1 um, so every switch is now L = 0.18 um and the sensor pair went from 1.5/1 to 1/0.18. In a development deck with SENSEP at -0.1 V, R1 at 0.41 V and R2 at 0.31 V the leakage into SENSEP fell from 149 pA to 37 pA in the sensor phase, from 29 pA to 5 pA in the offset phase and from 32 pA to 7 pA in the reference phase.
- After the change to L = 0.18 um the function bench at ss_1v62_0C with Rx = 10 kohm read a ratio error of 0.103%, against 0.045% with the old switches, which missed the 0.05% stretch goal. The IA inputs at the reference-phase STROBEs were the same in both runs to 1 uV, and the difference sat in the output of the reference phase's CHOP-high half, so it was charge on the floating summing nodes. The simulator keeps that charge only to its relative tolerance, 1e-3 by default, and every change of the transient moves it. With reltol = 1e-5 the two versions read 0.0076% and 0.0068%, and the CHOP-high and CHOP-low reference samples agree within 30 uV. That run takes 490 s instead of 230 s. The whole-circuit benches still use the default tolerance, so their ratio errors carry up to about 0.1% of simulator error.
- The small-signal runs of ia_loop failed to converge under the compatibility mode that signoff selects when the held-charge branches used 1 mohm. With 1 kohm in series with each 1e14 H inductor they converge at every corner.
