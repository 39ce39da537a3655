Design review
=============

The plan was reviewed before any design work, and a second review of the plan
added cases K to M. Each row gives the failing case, its severity, the fix (or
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
       (doc/notes/chopper.md).
     - function prints I(Rref) - I(Rx) at every STROBE
   * - G
     - TEST changing in a drive half pushes charge through the sensor.
     - minor
     - TEST is synchronised and acts only in the dead time before a CHOP-high
       half, with K3 before K1 and K2, K4 open, a restart at PHASE 0 and a
       muted measurement.
     - testmode; the sequencer bench is not built yet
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
