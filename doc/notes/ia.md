# Instrumentation amplifier and input mux

## Design

The IA is a fully differential amplifier inside a capacitive gain stage. Each input drives its summing node through four 1 pF MIM units (Cin = 4 pF), and one unit of the same size feeds back from the opposite output (Cfb = 1 pF), so the gain of 4 is set by a count of matched units.

The host samples OUTP - OUTN at an instant, so one sample holds the noise of the whole closed-loop bandwidth. The amplifier therefore sets its bandwidth near 1.5 kHz with about 190 pF of MOS capacitance on each output, while its input pair keeps the current that holds the 10 kHz noise row.

- The preamplifier is an nfet_01v8_lvt pair (W/L 80/4, 1.1 uA each, weak inversion) with a 2.25 uA tail of nine NB units. Each drain X1, X2 carries a diode of two PB units in series and three PB-unit loads under common-mode control, so only the diode is a low impedance there. The pole at X stays far above the loop's crossover: with the output capacitors cut ten times the differential loop still has 83 deg.
- The transconductance stage copies the diode under a stack of four PB units (about half its current, 0.11 uA) into each output through a pfet_01v8_lvt cascode (10/4, gate VBP). The sink is two legs of four NB units in series with an nfet_01v8_lvt cascode on NB. The long stacks keep the current noise of the stage small, in particular the 1/f noise of the nMOS sinks.
- Each output carries two nfet_01v8_lvt MOS capacitors of W/L 640/20 (nf = 32), 12,800 um2 and about 94 pF each in inversion. With the 5 pF load they set the only low pole of the loop, so both loops have about 90 degrees of margin.
- Common-mode feedback senses the outputs through two 0.25 pF MIM capacitors onto CMS. An nMOS pair (4/2) compares CMS with VCM on a 0.5 uA tail. The CMS side draws from the PB-unit diode MCD, and the six preamplifier loads copy its current, so a higher output level takes current away from the diodes and from the outputs. VCM only drives two gates.
- VBP comes from a diode-connected pfet_01v8_lvt of W/L 0.84/20 on an NB unit, about 0.2 V below the PB gate.

Mirror ratios are made from identical copies (one PB unit of 2.5/20 pfet_01v8_lvt and one NB unit of 0.8/20 nfet_01v8), because the kit bins its models by total width and a device with more fingers lands in another bin. The MOS capacitors are split in two per side because no model bin covers a total width above about 1000 um.

### Reset

RST closes four transmission gates:

| Gate | Joins |
|---|---|
| MRN0/MRP0, MRN1/MRP1 | SP and SN to VCMI |
| MRN2/MRP2 | OUTP to OUTN |
| MRN3/MRP3 | CMS to OUTP |

VCMI is made inside the cell from VCM by a pMOS follower and an nMOS follower (about 0.85 V at every corner, 90 nA). The outputs are not tied to VCM. They are shorted together and the common-mode loop, which reads them directly through MRN3 during reset, brings them to VCM. When RST falls, the summing nodes, CMS and the sense capacitors keep the reset charge for the whole chop period. No current is drawn from VCM at any time, which matters because the bias cell builds VCM from a diode stack with nanoampere current. The preamplifier outputs are diode loaded, so the X1 to X2 switch of the two-stage Miller OTA is no longer needed.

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

Schematic, from `signoff sim signoff/julion.toml BENCH --corner CORNER` with the real bias cell and mux.

| Figure | tt_1v80_27C | ss_1v62_0C | ff_1v98_70C |
|---|---|---|---|
| pm_dm_deg | 89.2 | 89.2 | 89.2 |
| pm_cm_deg | 86.8 | 86.8 | 86.7 |
| bandwidth_hz | 1434 | 1525 | 1274 |
| aol_pos_db, aol_neg_db | 103.2 | 101.4 | 103.6 |
| gain_10mv | 3.9998 | 3.9999 | 3.9997 |
| gain_diff_pct | 0.0046 | 0.0048 | 0.0041 |
| noise_uvrms | 8.45 | 7.76 | 9.60 |
| sample_noise_uv | 4.42 | 4.21 | 4.73 |

The bandwidth is the crossover of the differential loop gain. At ff_1v98_70C it is 1274 Hz, a settling time constant of 125 us, so the 49 cycles before STROBE settle beyond 0.001%. The common-mode loop crosses at 2.9 kHz to 3.3 kHz. Both loops have one low pole, at the outputs, and the margins hardly move with the corner.

The noise of one sample is the output noise from 10 Hz to 10 MHz divided by the gain at 100 Hz, with Rx = 50 kohm as in the 10 kHz row. At tt it splits into 2.6 uV from each input device (2.0 uV thermal, 1.6 uV 1/f), 1.4 uV from Rx and 2.1 uV from all the other devices together (development deck of the noise bench's circuit). The reading_noise bench gives the same figure in the offset phase as 4.2 uV at tt, and the ratio scatter of one reading (see doc/notes/reading-noise/attempt-3-stacked-output-stage.md) as 0.051% at Rx = 10 kohm and 0.031% at Rx = 100 kohm, against 0.045% and 0.03%.

Supply current of the cell from VDD, including the 250 nA reference diode, is 3.87 uA at tt in a development deck of the ia_loop circuit (mean over 0.9 ms with the sensor pair connected). The two-stage Miller OTA drew 3.73 uA.

Area added by the output capacitors is four MOS gates of 640 um by 20 um, 0.051 mm2 before any overhead for contacts and guard rings, against the 0.009 mm2 of the two 9 pF Miller MIM capacitors that it replaces. The stacked output devices add 24 PB and NB units (about 0.001 mm2).

The function bench (`--at rx=10k`, schematic IA) gives a ratio error of 0.052% at tt_1v80_27C and 0.167% at ss_1v62_0C. Each run took 11.5 and 12.4 minutes of wall time on one core (the run log prints no CPU time). The same bench with the two-stage Miller OTA (commit edc0749, tt_1v80_27C, Rx = 10 kohm, on the same machine) read 0.023% and took 577 s of CPU time in 9.8 minutes, with a supply current of 5.81 uA against 5.95 uA now. The larger error at tt was not traced to the amplifier or to the simulator's tolerance. (A later convergence run at ss_1v62_0C, Rx = 10 kohm, put the 0.166% of the default tolerance down to 0.0018% to 0.0066% at reltol = 1e-5: the summing nodes lose charge in the reference phase's output step, doc/notes/simulator-tolerance.md.) In both runs summing_droop_cm_uv reads about 0.1 V: the summing nodes rise together by 98.6 mV (tt) and 122 mV (ss) over the first chop period after start-up, against 47 uV with the two-stage Miller OTA. The likely cause is that the outputs start from VSS and their common mode rises at a fraction of a microampere into 190 pF, so it is still rising when the first reset opens and Cfb carries the rise to the summing nodes. This was not checked by a run, and neither was the startup bench with this amplifier.

The function bench prints the worst |I(Rref) - I(Rx)| over its twelve STROBEs as loop_leakage_pa, with Rref = 100 kohm. The table below was measured with the two-stage Miller OTA. The new amplifier gave 18 pA at tt_1v80_27C and 16 pA at ss_1v62_0C with Rx = 10 kohm. The budget for every leak into SENSEP and the loop nodes together is 200 pA at ff_1v98_70C.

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
- The two-stage Miller OTA set its bandwidth with the 9 pF Miller capacitors, about 85 kHz, and one sample held 29.5 uV referred to the input. A MOS capacitor cannot replace the Miller capacitor, because it has no bias across it between X and the output. The bandwidth is now set at the outputs.
- A single-stage telescopic OTA with 237 pF on each output (attempt 1 in doc/notes/reading-noise/) needed its pair at 0.75 uA for a 1.5 kHz bandwidth. The input noise rose to 10.8 uV in the 10 kHz band, and the lvt devices, with a gm/gds of 100 to 250, left 74.6 dB of gain. The kept design keeps the pair's current and divides its gm in a diode-loaded preamplifier instead.
- With the output devices as single PB and NB units at two thirds of the diode current (attempt 2), the noise in the 10 kHz band was 12.3 uV, 4.3 uV of it the 1/f noise of the NB sinks. Their current noise reaches the input divided only by the small transconductance of the stage. The output branch now carries about 0.11 uA through stacks of four units, which lowers the noise current of each stack.
- Sinks stacked two high under the NB gate, with the output devices left as single units, carried half the current of the pMOS side, and the outputs went to VDD. The output devices and the sinks are now stacks of the same height.
- With a common-mode tail of one NB unit, MCA had to carry the whole tail at balance, and the common-mode loop crossed at 15 Hz. The tail is now two NB units.
- An input pair of 80/8 lowered its 1/f noise, but its gate capacitance on the summing nodes raised the input-referred thermal noise by 1.4 times. 80/4 is the compromise.
- A single MOS capacitor of W = 1760 um stopped ngspice (no model bin above about 1000 um of total width). Each output has two capacitors of 640 um.
- The planted fault of the Miller capacitor no longer applies. Its successor, ia_load_cap_digit, cuts the four MOS output capacitors from W = 640 um to 64 um. The margins then stay at 83.5 deg (differential) and 64.9 deg (common mode) or more at every corner, because the loop still has a single low pole (ia_loop on a patched copy). The new row ia_bandwidth (1.22 kHz to 2 kHz) catches it: 11.3 kHz at tt_1v80_27C, 12.0 kHz at ss_1v62_0C and 10.1 kHz at ff_1v98_70C.
