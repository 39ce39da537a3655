# Operational floating amplifiers

Each OFA is a two-stage Miller OTA driving one pass device, whose source S and drain D are the OFA's two outputs. ofa_pfet and ofa_nfet are the same schematic apart from the pass device, so both OTAs have the same gain-bandwidth. The two halves of a chop period still lose different shares of their charge when the sensor current starts, because each is recovered through a different pass device. The imbalance bench (tt_1v80_27C, Rx = Rref = 100 kohm, extracted core, 10 mismatch samples) gave 0.12% to 0.13% for CHOP-high halves and 0.23% to 0.25% for CHOP-low halves with the 16/16 load, and 0.122% and 0.244% without mismatch with the present load (charge_imbalance_pct 0.049%). The dead-time charge returns part of that difference with the opposite sign (doc/design_review.rst, finding R), so the charge balance needs the two losses to keep their difference in every sample rather than to be equal.

- Stage 1 is a pfet_01v8_lvt pair (40/8 in eight fingers, weak inversion) with a 1:1 nfet_01v8 mirror load (96/6 in twelve 8 um fingers). FB drives the diode side, so FB to the stage-1 output n1 is non-inverting. The pair's area sets the offset, and with it the loop current under mismatch.
- The load's W/L of 16 sets n1 and n2 low enough for the pair in the nfet OFA, whose gates sit at VREFL (0.30 V at ff_1v98_70C). The pair must keep at least 0.15 V from source to drain at every corner (rows pair_headroom_pfet and pair_headroom_nfet).
- The 50 nA tail is one 2/20 pfet_01v8 unit beside the two units of the IB diode, which carries the 100 nA that the bias cell sinks. Long channels keep the tail mirror in strong inversion, because its match between the two OFAs sets the match of their gain-bandwidths.
- Stage 2 is non-inverting. M5 (gate n1) pulls current from a pfet mirror (M6, M7) that drives the pass gate g up, and M8 (gate n2, the diode side) sinks current from g. M5 and M8 are the same size, so the stage has no systematic offset when n1 equals n2, and both halves move the gate the same way. They are 20/6, 0.21 of the load's width at its length, which gives about 5 nA and 0.13 uS each, as before the load changed.
- Compensation is nested Miller from the pass drain. CM1 (40 pF, four 10 pF MIM units, bottom plate on n1) with RZ (385 kohm, four res_high_po segments) runs from D to n1 around stage 2 and the pass device. CM2 (3 pF) runs from D to g around the pass device alone. The pin capacitance of R1 or R2 is the compensated load, so the common mode of R1 and R2 sees one integrator.
- The pfet pass device is pfet_01v8 100/0.5 with its well at S (BP). The nfet pass device is nfet_01v8 6/1 with its body at S (N) in a p-well over deep n-well, so a step of N by Vx needs a gate step of Vx, as in the pfet OFA.

| Port | ofa_pfet | ofa_nfet |
|---|---|---|
| VDD, VSS | supply | supply |
| IB | diode-connected pfet, 100 nA sunk by the bias cell | same |
| VREF | VREFH | VREFL |
| FB | FBP, joined to R1 at the level above | FBN, joined to R2 |
| S | BP | N |
| D | R1 (RREF1) | R2 (RREF2) |

FB is a port of its own in the excitation core, so the feedback senses the Rref pin apart from the current path and the ofa_loop bench can break each loop at a MOS gate.

## Results

Extracted excitation core, bias cell from its schematic, benches named below.

| Figure | tt_1v80_27C | ss_1v62_0C | ff_1v98_70C |
|---|---|---|---|
| pm_pfet_deg, Rref 10 kohm | 80.3 to 92.1 | 80.5 to 92.2 | 79.7 to 91.3 |
| pm_nfet_deg, Rref 10 kohm | 78.9 to 90.3 | 79.4 to 91.0 | 77.6 to 88.9 |
| pm_pfet_deg, Rref 1 Mohm | 74.1 to 93.8 | 73.5 to 93.8 | 74.2 to 93.0 |
| pm_nfet_deg, Rref 1 Mohm | 71.0 to 92.9 | 72.4 to 94.3 | 69.6 to 90.8 |
| cm_step_residual_pct, 1 Mohm | 0.08 to 0.47 | 0.12 to 0.57 | 0.05 to 0.23 |
| vsd_tail_pfet_v, vsd_tail_nfet_v (ofa_loop_bias) | 0.92, 1.02 | 0.47, 0.57 | 1.43, 1.53 |
| vsd_pair_pfet_v (ofa_loop_bias, 10 kohm to 1 Mohm) | 0.550 to 0.551 | 0.771 to 0.772 | 0.290 to 0.291 |
| vsd_pair_nfet_v (ofa_loop_bias, 10 kohm to 1 Mohm) | 0.451 | 0.672 to 0.673 | 0.1915 |
| excitation_noise_uvrms (estimate) | 51.3 | 46.6 | 57.9 |
| ratio_noise_pct (estimate) | 0.051 | 0.047 | 0.058 |

The margins and the common-mode residue are from `signoff sim signoff/julion.toml ofa_loop` (all corners, Rref 10 kohm and 1 Mohm). The headroom figures are from ofa_loop_bias at Rref 10 kohm, 100 kohm and 1 Mohm, and the noise from excitation_noise at each corner, each run alone with `signoff sim`. The pair's source-drain voltage moves by less than 1.1 mV over Rref and is least at 1 Mohm, so rows pair_headroom_pfet and pair_headroom_nfet are judged there.

The imbalance bench at tt_1v80_27C without mismatch (extracted core, the rest from schematics) gives charge_imbalance_pct = 0.049%, with drive losses of 0.122% in CHOP-high and 0.244% in CHOP-low halves and dead-time charges of +0.68 pC and -1.80 pC. Its deck was run once by ngspice itself from the folder that `signoff sim` had written, because on the shared machine it needed 37 minutes (36 CPU minutes) and `signoff sim` stops a run at 30 minutes.

The function bench with Rx = Rref = 100 kohm (extracted core, the rest from schematics) gives:

| Figure | tt_1v80_27C | ff_1v98_70C |
|---|---|---|
| ratio_error_pct | 0.025 | 0.0058 |
| iloop_error_pct | -0.25 | -0.28 |
| loop_leakage_pa | 24 | 128 |
| supply_ua | 5.81 | 5.95 |

The margins come from ofa_loop (benches/core_loop.sp): the drawn core alone, both chop states, VREFH and VREFL from the bench through 300 kohm, 100 nA bias sinks, 9 pF and pin load on R1 and R2. ofa_loop_bias runs the same board with the real bias cell in CHA with Rx = Rref. Its VREFH of 0.70 V at ss_1v62_0C is the tail headroom case, and its VREFL of 0.30 V at ff_1v98_70C the pair headroom case. The noise comes from excitation_noise, a .noise of the closed loop with the real bias cell, Rx = Rref = 100 kohm and the output at the sensor, so it is an estimate.

A 1 pC common-mode step on R1 and R2 settles within 2% in about 15 us at 10 kohm with 3% overshoot. At 1 Mohm the pass devices carry 100 nA and the step is about 100 mV, so the loop leaves its linear range. The response has one undershoot lobe of 0.4 to 1.4 times the step, settles in 200 us to 450 us and stays below 0.6% of its peak between 600 us and 800 us (row cm_step_settling, at most 2%).

At tt_1v80_27C the excitation noise comes mostly from the two second stages (M5 and M8), then the mirror loads and the input pairs. The reference followers and Rx and Rref themselves give about 4 uV each.

## Failures met on the way

- **Input pair out of saturation at ff_1v98_70C.** With the 16/16 load, n1 and n2 sat at the load's gate voltage, 0.38 V at ff_1v98_70C, while the nfet OFA's pair has its gates at VREFL, 0.30 V there. Its tail sat at 0.45 V, so the pair had 75 mV from source to drain (development deck on the ofa_loop_bias board, schematic, CHA, Rx = Rref = 100 kohm), against 0.34 V at tt_1v80_27C, and the pfet OFA's pair 0.17 V. The OTA lost gain: a 0.1 V step of the sensor voltage moved the voltage across Rref by 54 uV in CHA against 7 uV in CHB (3.6 uV and 3.3 uV at tt), so CHOP-high halves carried about 0.05% less charge. Row tail_headroom_nfet reads only VDD minus the tail (1.53 V) and did not see it. VREFL cannot rise, because its window leaves 3 mV at each end (doc/notes/bias.md). The load is now 96/6 (W/L 16), which puts n1 and n2 0.12 V lower, and M5 and M8 went to 20/6 to keep their 5 nA and 0.13 uS. The pair keeps 0.19 V at ff_1v98_70C, and the same step moves the voltage across Rref by 7.8 uV and 5.1 uV there (4.6 uV and 4.3 uV at tt, same deck). Rows pair_headroom_pfet and pair_headroom_nfet now hold both pairs at 0.15 V at every corner. Three other loads were tried on the schematic:
  - nfet_01v8_lvt 32/8 put n2 at 0.23 V, but these low-Vt devices have about 2.4 times the gds of nfet_01v8 at 24 nA (0.24 /V of their current against 0.10 /V), which cost about 10 dB of OTA gain, and with second-stage inputs at a quarter of the load (7 nA) the 1 pC step at 1 Mohm ended in a limit cycle at tt_1v80_27C.
  - nfet_01v8 64/4 (W/L 16 at the old area) left 5.5% of the 1 pC step at 600 us at ss_1v62_0C and 1 Mohm.
  - 96/6 with 24/6 second-stage inputs (6.6 nA) left 1.2% at ss_1v62_0C and 1 Mohm, against 0.8% with 20/6.
- **Right-half-plane zero at 1 Mohm.** Nested Miller with CM1 straight from D to n1 (50 pF, tail 100 nA) was stable at 10 kohm but oscillated at 1 Mohm. At 100 nA the pass devices have 1 uS to 3 uS (the nfet is degenerated by Rx), so the feedforward through CM1 puts a zero at 3 kHz to 10 kHz in the right half plane. RZ in series with CM1, larger than 1/gm of the pfet pass device at 100 nA, moves it to the left, and gm1 RZ below one keeps the gain flat above the zero from pushing the crossover up.
- **Inner loop faster than the pass pole.** With M5 and M8 at 25 nA to 100 nA, the loop of stage 2, the pass device and CM2 crossed near 10 kHz to 25 kHz at 1 Mohm, where the pass pole gm/C of R1 or R2 sits, and the margin fell to 15 to 52 degrees. A nulling resistor in series with CM2 let that loop ring at 1 MHz at 10 uA, where it forms a pole with the gate capacitance. Stage 2 therefore runs at about 6 nA, with CM2 at a few picofarads.
- **Slewing limit cycle.** A version with 100 nA in stage 2, CM2 at 20 pF and 1.1 Mohm in series had 66 degrees or more at every corner, but the 1 pC common-mode step at 1 Mohm and ss_1v62_0C drove the pfet gate to VDD and the loop into a limit cycle of 0.4 V. The old test took the last 2% crossing inside a 400 us window and passed it, because the window ended near a zero crossing. The bench now runs 800 us and sets the margins to zero if the response is above 2% of its peak anywhere between 600 us and 800 us, which a limit cycle or a ringing loop cannot pass.
- **Bottom plate of CM1 on z.** The first drawn core missed the margin row at ss_1v62_0C and 1 Mohm (53.5 degrees against 81 degrees on the schematic). The bottom plate of CM1 has 245 fF to the substrate, and on node z it loaded the nulling resistor. With the plates swapped the 245 fF sits on n1, where it cost 22 to 25 degrees in one chop state. CM1 went from 30 pF to 40 pF and CM2 from 2 pF to 3 pF, which gave 75 degrees or more on the extracted core (doc/notes/layout.md).
- **Slow common-mode settling at ss_1v98_0C.** With RZ at 770 kohm the 1 pC step at 1 Mohm was still 2.5% of its peak 600 us after the step at the slow, cold, high-supply crossing (doc/crossings.md), so the bench set the margins to zero. The settling time of the tail follows RZ CM1, and RZ at 385 kohm settles in 250 us to 446 us at every corner and crossing, with 72 degrees or more. The case is kept as the row cm_step_settling.
- **Loop current under mismatch.** With a 20/2 pair the voltage across Rref (100 kohm, development deck at tt_1v80_27C, 16 mismatch seeds, real bias cell) had a sigma of 2.6 mV around 101 mV, and the imbalance bench's half charges ranged from 8% below to 3% above VEX / Rref times the drive time. A 40/8 pair brought the sigma to 1.2 mV at the same margins and noise. What remains comes mostly from the reference followers (0.9 mV, doc/notes/bias.md).
- **Transient start.** Several versions stopped the transient within the first few nanoseconds (timestep too small at the FB probe sources) with the default sparse solver and a 0.1 us print step. ofa_loop uses KLU and a 1 us print step, which gave the same margins where both ran.

### First circuit

The first OFAs had a one-stage current-mirror OTA whose output branches copied a quarter of the pair current through single weak-inversion fingers. Their mismatch split the two halves' start-up losses (1.22% each at 100 kohm) and gave 0.23% charge imbalance in 3 of 10 samples. The same copies gave offsets of 2.5 mV to 7.6 mV and 93.7 uV of excitation noise. The lessons of that circuit still hold:
- The gate sits Vx higher in one half than in the other, so the gain from FB to the gate must be about 80 dB for the two halves' loop currents to agree within 0.005%.
- With the nfet pass body at VSS, a step of N needs a gate step of n Vx, against Vx in the pfet OFA, and the losses differed by 0.23 percentage points. The body is at S over deep n-well.
- A plain nulling-resistor zero inside the OTA gave 36 to 44 degrees on the common-mode loop at 1 Mohm, because that loop's crossover moves with the pass gm over a factor of 50.

## Open items

- The excitation noise misses its 30 uV row at every corner (47 uV to 58 uV). The second stages dominate, and their current is held at about 6 nA by the inner loop's stability at 1 Mohm, where the pass devices carry 100 nA. Three versions were tried (schematic, development decks at tt_1v80_27C, Rx = Rref = 100 kohm):

| Version | Excitation noise | Why it was not kept |
|---|---|---|
| second stage 6 nA, CM1 30 pF, CM2 2 pF, loads 8/8 | 57.5 uV | the noise row |
| second stage 25 nA, CM2 4 pF to 8 pF | 42.7 uV to 47.2 uV | 15 to 52 degrees at 1 Mohm |
| second stage 100 nA, CM2 20 pF with 1.1 Mohm | 36.2 uV | slewing limit cycle after the 1 pC step at 1 Mohm |
| second stage 6 nA, CM1 40 pF, CM2 3 pF, loads 16/16, pair 40/8 | 51.1 uV (extracted core, excitation_noise) | the nfet OFA's pair had 77 mV at ff_1v98_70C |
| kept: 5 nA, loads 96/6, second-stage inputs 20/6, the rest as above | 51.3 uV (extracted core, excitation_noise) | |
