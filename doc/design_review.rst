Design review
=============

The plan was reviewed before any design work, and a second review of the plan
added cases K and L. The review of the first whole circuit added cases M to R, the review of the drawn core, the model and the flow cases S to X, and the review of the revised plan cases Y to AC. Case AD was found later in the whole circuit. Each row gives the failing case, its severity, the fix (or
the reason for none) and the test or run that covers it. Figures are from the
schematic netlists at tt_1v80_27C unless a corner is named, and each names the
bench that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - R1 and R2 are both pass-device drains, so their common mode sees only
       capacitance and the two OTA integrators ring together.
     - serious
     - The plan's nulling-resistor zero was simulated first and gave 36 to 44
       degrees on the common-mode break at 1 Mohm. The Miller capacitor now runs
       from each pass device's drain to its gate (doc/notes/ofa.md).
     - ofa_loop, both chop states, Rref 10 kohm and 1 Mohm, every corner
   * - B
     - The loop end on the floating electrode steps by Vx when BYP opens, and
       the two halves lose charge through different pass devices.
     - serious
     - 64-cycle half period with a 51-cycle drive, adaptive OTA tail, the same
       OTA cell in both OFAs, the nfet pass device's body at its source.
     - imbalance (mismatch, 10 samples); function prints the loop current at
       every STROBE
   * - C
     - The OTA input pair has no headroom at ss_1v62_0C.
     - serious
     - pfet_01v8_lvt input pairs and VREFL/VREFH followers, VREFH at most 0.7 V.
     - ofa_loop prints each tail's source-drain voltage
   * - D
     - Resetting the IA before each half leaves the reset's kT/C in every
       reading.
     - serious
     - One IA reset per chop period, before the CHOP-high half, so S_high and
       S_low share it.
     - noise states the cancelled term; function prints the summing-node
       droop
   * - E
     - The IA's open-loop gain was too low for the ratio budget.
     - serious
     - Gain 4 (Cin 4 pF, Cfb 1 pF), open-loop gain of at least 85 dB over
       +-0.2 V per side.
     - ia_loop
   * - F
     - Off switches leak into loop nodes that go below VSS.
     - serious
     - Switches that carry only loop current are small. Longer channels leak
       more in the kit's models at +0.12 V, so they are 0.55/0.15
       (doc/notes/chopper.md). The IA mux switches use the 0.18 um bin,
       which leaks least (doc/notes/ia.md).
     - function prints I(Rref) - I(Rx) at every STROBE and the worst of them
       as loop_leakage_pa
   * - G
     - TEST changing in a drive half pushes charge through the sensor.
     - minor
     - TEST is synchronised and acts only in the dead time before a CHOP-high
       half, with K3 before K1 and K2, K4 open, a restart at PHASE 0 and a
       muted measurement.
     - testmode; sequencer (TEST raised and dropped at each of the 128
       cycles of a chop period)
   * - H
     - Start-up from discharged capacitors was undefined.
     - minor
     - Reset closes BYP and K1 to K4 and opens the chopper; release starts at
       cycle 10 before a CHOP-high half.
     - startup
   * - I
     - Narrow test-pair units miss the test-mode row under mismatch.
     - minor
     - Six 25 kohm units, 2.85 um wide, one array with dummies.
     - testmode, 10 samples at every corner
   * - J
     - CI time was not budgeted.
     - minor
     - Each run is timed; .ci/run prints the time of the configuration.
     - .ci/run
   * - K
     - With Rref = 1 Mohm the common mode of R1 and R2 has no damping from
       Rref, and a bench that holds the far end of Rref reads a healthy margin
       while the real pair rings.
     - serious
     - Same fix as A. The margins are measured in the whole core with the
       other loop closed and 9 pF on R1 and R2.
     - ofa_loop prints cm_crossover_hz and the response to a 1 pC common-mode
       step
   * - L
     - In a CHOP-low half BN and BP fall by Vx. The charge that moves their
       pin and board capacitance bypasses Rx, and BYP used to return it
       through E2 and ground, again outside Rx. With 6 pF on each pin this is
       about 1.2 pC, 0.08% of a 1.56 nC half at 1 uA.
     - serious
     - The chopper has separate E1 and E2 controls. At cycle 0 the E2 side
       opens while BYP closes (BYP goes through a kit delay cell, so it closes
       after the E2 switch opens), and the E1 side opens at cycle 1. The loop
       nodes then relax to ground through Rx, so each half's charge returns
       through the sensor.
     - imbalance, Rx = Rref = 100 kohm with 5 pF on every pin
   * - M
     - Each OFA's OTA was a one-stage current-mirror OTA whose output
       branches copied a quarter of the pair current through single
       weak-inversion fingers. The copies set the gain-bandwidth match
       (charge imbalance up to 0.23%), the offset (loop current up to 8% off)
       and most of the excitation noise.
     - serious
     - Two-stage Miller OTA in both OFAs: pfet_01v8_lvt pair with a 1:1
       mirror, tail from a matched bias-cell output, non-inverting second
       stage, nested Miller from the pass drain (CM1 with a nulling resistor
       to the first-stage output, CM2 to the gate) (doc/notes/ofa.md).
     - imbalance (10 mismatch samples), ofa_loop on the extracted core at
       every corner, function prints iloop_error_pct
   * - N
     - The closed excitation loop put 93.7 uVrms on the sensor at
       Rx = Rref = 100 kohm, which scatters each reading's ratio by about
       0.09% rms.
     - serious
     - The new OTA halves the noise. The 30 uV budget is not met, because
       the second stage's current is held at about 6 nA by the stability of
       the inner loop at 1 Mohm (three versions in doc/notes/ofa.md). Listed
       in signoff/pending.
     - excitation_noise (.noise estimate, every corner), rows
       excitation_noise and ratio_noise
   * - O
     - No row held the loop current to VEX / Rref, so an excitation far off
       passed every relative row.
     - moderate
     - The function bench prints iloop_error_pct, and the row loop_current
       holds it within 3% at every corner.
     - function, every corner
   * - P
     - The IA mux changed its pair at cycle 0, while the E1 side of the
       chopper was still closed.
     - minor
     - The pair changes at cycle 2, after both chopper sides are open.
     - imbalance prints each half's drive and dead-time charge
   * - Q
     - The IA mux leaked 0.30 nA into SENSEP at ff_1v98_70C with SENSEP at
       -0.12 V, against 0.2 nA for every leak together.
     - moderate
     - Every mux switch is L = 0.18 um, the bin that leaks least, and the
       sensor pair is 1/0.18 (doc/notes/ia.md). The clamp of K2 and K4 to
       0.15 V was not needed.
     - function prints loop_leakage_pa, and the row loop_leakage holds it
       within 200 pA at every corner
   * - R
     - The dead-time return differs between the halves (+1.5 pC and
       -2.6 pC), and only one of its causes moves with mismatch.
     - minor
     - None beyond M, while the imbalance stays well inside its row.
     - imbalance prints each half's drive charge, dead-time charge and
       drive loss against that sample's own loop current
   * - S
     - The host samples OUTP - OUTN at an instant, so one sample held the
       noise of the IA's whole 85 kHz bandwidth: 29.5 uV at its input at
       tt_1v80_27C against 7.9 uV in the 10 kHz band, about 0.3% rms on one
       reading's ratio at Rx = 10 kohm.
     - serious
     - The IA became a diode-loaded preamplifier and a transconductance stage
       into about 188 pF of MOS capacitance on each output, so its bandwidth
       is set by that capacitance (about 1.3 kHz to 1.5 kHz) and the input
       pair keeps its current (doc/notes/ia.md). The model takes the noise
       of one sample.
     - noise prints sample_noise_uv; reading_noise prints
       reading_scatter_pct (rows reading_scatter_low and
       reading_scatter_high, in signoff/pending with three records);
       ia_loop prints bandwidth_hz (row ia_bandwidth)
   * - T
     - The nfet OFA's input pair had 77 mV from source to drain at
       ff_1v98_70C, and its gain fell from 89 dB to 65 dB.
     - moderate
     - The mirror load of both OTAs went from 16/16 to 96/6 and the
       second-stage inputs from 2/8 to 20/6, so n1 and n2 sit 0.12 V lower.
       VREFL could not rise, because its window leaves 3 mV at each end.
       The core was redrawn (doc/notes/ofa.md).
     - ofa_loop_bias prints vsd_pair_pfet_v and vsd_pair_nfet_v (rows
       pair_headroom_pfet and pair_headroom_nfet, 1 Mohm, every corner);
       excitation_core.toml
   * - U
     - The whole-circuit benches ran at reltol = 1e-3, which left up to
       0.1% of the ratio error to the simulator.
     - moderate
     - Not done. A convergence run of function at ss_1v62_0C, Rx = 10
       kohm, on the present circuit read 0.166% at the default tolerance,
       0.150% at reltol = 1e-4 and 0.0018% to 0.0066% at 1e-5: the charge
       that the voltage test lets through on the summing nodes during the
       reference phase's 0.4 V output step. A run at 1e-5 costs about four
       times the default, which CI cannot carry, so every whole-circuit
       bench stays at the default and the ratio errors carry up to about
       0.16 percentage point of simulator error at ss_1v62_0C. The
       defaults of testmode and imbalance agree with 1e-4 within 0.0011 and
       0.0004 point (doc/notes/simulator-tolerance.md). Listed in
       signoff/pending as tolerance.
     - make tolerance (outside CI)
   * - V
     - The model's OFA parameters were fitted gain-bandwidths of 40 kHz to
       70 kHz, and its current recovered in 2 us to 4 us where the
       transistors take about 100 us.
     - moderate
     - The model takes the loops' crossover from a loop-gain run, the loss
       from the start-up bench, and a drop, onset and overshoot decay fitted
       to the current through Rref (doc/notes/model.md).
     - model prints start_gap_pp (row model_drive_start, at most 5 pp)
   * - W
     - The fault on the test pair's driver changes only the top level, which
       the model's block benches do not use.
     - minor
     - Kept, and a fault in the IA mux (the swapped reference pair wired
       unswapped) was added. It moves the model's IA_REFX_OFFSET and is
       caught by function_typical (doc/notes/planted-faults.md).
     - [[fault]] mux_reference_unswapped
   * - X
     - CI ran 43 minutes on the machine where it was written and failed on
       another, where every imbalance run reached signoff's 30-minute limit.
     - moderate
     - The whole-circuit benches simulate the extracted core with its
       parallel fingers merged (133 transistors in 31 instances, 31% less
       CPU time a run) and solve with KLU (11% less)
       (doc/notes/simulation-cost.md). The imbalance bench has minutes =
       120, and the long benches 60. .ci/run prints each bench's CPU
       minutes, their sum and the wall time. The imbalance bench keeps the
       whole front end, because a reduced top level moved its figure by
       0.0145 percentage point (doc/notes/imbalance.md).
     - .ci/run
   * - Y
     - Narrowing the IA's bandwidth with a smaller gm keeps the sampled
       noise and fails the 10 kHz noise row.
     - serious
     - As S, with the capacitance on the outputs and the input pair's gm
       kept.
     - noise (10 kHz row and sample_noise_uv), every corner
   * - Z
     - A tighter tolerance on every transient run would not fit CI.
     - serious
     - No bench is tightened: the ratio error needs reltol = 1e-5, which
       CI cannot carry (U), and testmode and imbalance agree with a run ten
       times tighter at the default. The CPU minutes of each bench are
       printed; two clean-clone CI runs on 8 cores took 2033 s and 2261 s
       and 241 and 269 CPU minutes, within 45 minutes but over the
       200-minute aim, half of it in the imbalance bench (README). Listed
       in signoff/pending as cpu_budget.
     - .ci/run
   * - AA
     - A clamp of K2 and K4 to 0.15 V would take the nfet pass device's
       headroom and lift BP above VDD.
     - serious
     - Withdrawn from the plan. The leakage is held at the switches.
     - function, row loop_leakage, every corner
   * - AB
     - A reading scatter of 0.05% rms and the error budget together exceed
       the 0.25% row at Rx = 0.1 Rref.
     - moderate
     - The scatter is budgeted at 0.045% rms at Rx = 10 kohm. It is not met
       (0.048% to 0.054% in CI), because the IA's sampled noise is 4.2 uV to
       4.7 uV against about 3.5 uV; three designs are recorded in
       doc/notes/reading-noise/.
     - reading_noise, row reading_scatter_low (in signoff/pending)
   * - AC
     - An on-chip ADC cannot average at 32.768 kHz.
     - moderate
     - Later work: the converter gets its own oscillator.
     - none yet; the converter is not built
   * - AD
     - Without capacitance on the analog pins, BP and BN float up in the
       dead time; charge balance and ratio error at ss_1v62_0C fail
       (whole-circuit runs outside the benches).
     - serious
     - The datasheet names 5 pF per pin.
     - no bench runs without it; benches/frontend_board.spice carries it


Figures for the serious findings
--------------------------------

All figures are from ``signoff run signoff/julion.toml`` with the extracted
excitation core and the schematics of the other cells, from ``.ci/run`` on a
clean clone, except where a development deck is named.

* A and K (ofa_loop, the drawn core alone, Rref 10 kohm and 1 Mohm, both chop
  states, three corners): the worst phase margins are 75.2 degrees (pfet
  loop, ss_1v62_0C) and 72.2 degrees (nfet loop, ff_1v98_70C), both at
  1 Mohm. The common-mode loop of R1 and R2 crosses at 2.4 kHz to 2.7 kHz at
  10 kohm and 3.6 kHz to 4.6 kHz at 1 Mohm. A 1 pC common-mode step settles
  in about 15 us at 10 kohm with 3% overshoot. At 1 Mohm it has one
  undershoot lobe of 0.4 to 1.4 times the step, settles in 200 us to 440 us,
  and leaves at most 0.60% of its peak between 600 us and 800 us (row
  cm_step_settling). The old test of this bench, the last 2% crossing inside
  a 400 us window, passed a slewing limit cycle of one OTA version, so the
  bench now judges the whole 600 us to 800 us span.
* B (imbalance, tt_1v80_27C, Rx = Rref = 100 kohm, 10 mismatch samples): the
  charge imbalance is 0.033% to 0.049%. Each half's drive loses 0.12% to
  0.13% (CHOP high) and 0.23% to 0.25% (CHOP low) of its charge against that
  sample's loop current times the drive time. The first circuit lost 1.22%
  to 1.29%. The startup bench's first measurement from discharged C1, C2
  and C3 is within 0.004% to 0.025% at the three corners.
* C (ofa_loop_bias, ss_1v62_0C, the real bias cell): the OTA tails keep
  0.47 V (pfet OFA, VREFH 0.70 V) and 0.57 V (nfet OFA) across them (rows
  tail_headroom_pfet and tail_headroom_nfet).
* D (function, ff_1v98_70C, Rx = 50 kohm): over the first chop period after
  the IA reset the summing nodes move by at most 0.1 uV differentially (the
  resolution of the printed node voltages) and by 240 uV in
  common mode. The noise bench gives 7.3 to 8.9 uVrms without the reset's
  kT/C, which cancels in S_high - S_low.
* E (ia_loop, three corners): the open-loop gain is 92.9 dB to 95.4 dB at
  both ends of the +-0.2 V swing, and the closed-loop gains for 10 mV and
  100 mV inputs are 3.9991 to 3.9995 and agree within 0.005%.
* F (function, all corners, Rx = 10 kohm to 100 kohm): I(Rref) - I(Rx) at
  the STROBEs is 4 pA to 40 pA at tt_1v80_27C and ss_1v62_0C. At
  ff_1v98_70C it reached 200 pA with Rx = 100 kohm, the whole 0.2 nA budget,
  because the IA mux leaked up to 0.30 nA into SENSEP at -0.12 V. With every
  mux switch at L = 0.18 um (doc/notes/ia.md) the worst difference
  (loop_leakage_pa) at ff_1v98_70C is 28 pA, 35 pA and 134 pA at Rx =
  10 kohm, 31.6 kohm and 100 kohm, and 22 pA, 30 pA and 134 pA with the
  extracted excitation core. The clamp to 0.15 V that the plan holds in
  reserve is the next step if the leakage grows with mismatch or layout.
* M (imbalance and function as above): the loop current at the STROBEs is
  within -0.26% to +0.01% of VEX / Rref at the three corners without
  mismatch. Under mismatch the half charges of the 10 imbalance samples lie
  between 1.495 nC and 1.564 nC, -3.9% to +0.5% of VEX / Rref times the
  drive time, against -8% to +3% with the first pair size (doc/notes/ofa.md).
* N (excitation_noise, .noise estimate of the closed loop with the real bias
  cell, Rx = Rref = 100 kohm): 51.1 uVrms at tt_1v80_27C and 47 to 57 uVrms
  over the corners, a ratio scatter of 0.047% to 0.057% per reading, against
  93.7 uVrms in the first circuit. The row is open in signoff/pending.

Minor points of the review of the drawn core
--------------------------------------------

* The input pairs' dummies sat in guard rings of their own. Each pair is now
  drawn as one 18-finger device in one guard ring (dummy, four A, eight B,
  four A, dummy), and the dummies share the end tail stripes
  (doc/notes/layout.md). DRC and LVS pass in excitation_core.toml.
* doc/notes/ofa.md said that the two halves' start-up losses are equal. It
  now gives the imbalance bench's figures, 0.12% (CHOP high) and 0.24%
  (CHOP low) of a half's charge at Rx = Rref = 100 kohm, and says that the
  balance needs their difference to hold in every sample.
