# Julion

Julion is a microwatt conductivity front end on SKY130 for a wearable sweat monitor. Two operational floating amplifiers (OFAs), each a two-stage Miller OTA driving one pass device whose source and drain are its two outputs, drive a DC-free bipolar current through a grounded electrode pair and the user's reference resistor Rref. The current is VEX / Rref (100 nA to 10 uA) and is chopped every 1.95 ms, so the electrodes see no net charge. A capacitively coupled instrumentation amplifier (IA, gain 4) gives one differential sample per half period for each of three phases, and the host computes Rx = Rref (Vx - Voff) / (Vref - Voff). A SystemVerilog sequencer runs the phases, the chopper, the reset switches of the off-chip capacitors and a test mode with an on-chip 50/100 kohm pair. The design follows Q. Jia, X. Li and G. C. M. Meijer, "A Self-Adaptive Front-End for Grounded Conductivity Sensors in Liquid-Monitoring Applications", sections II and III.

## Block diagram

```
             VDD --K1--+ BP                           VREFH      VREFL   (bias: IBIAS mirror,
                       |                                |          |      VREFL/VREFH followers, VCM)
                  C3  ===  220 nF                  ofa_pfet   ofa_nfet   two-stage Miller OTA each,
                       |                              |  ^       |  ^     nested Miller from the pass drain
             VSS --K3--+ BN      BP -[pfet pass]- RREF1 -- Rref -- RREF2 -[nfet pass]- N
                       |                       (FBP senses RREF1, FBN senses RREF2)   |
                       +------ chopper: CHA (N-E1, BN-E2), CHB (N-E2, BN-E1), BYP (N-BN)
                                  |                              |
                     VSS --K2-- E1 -- C1 1 uF -- X -- Rx -- G -- C2 1 uF -- E2 --K4-- VSS

  excitation_core (drawn): both OFAs with their pass devices, the chopper and K1 to K4
  ia_mux: SENSEP/SENSEN, RREF1/RREF2 (swapped in CHOP-low halves), test pair --> ia (gain 4, about 1.4 kHz,
  set by 188 pF of MOS capacitance on each output) --> OUTP, OUTN
  julion_sequencer (RTL) --> sky130_fd_sc_hd buffers --> every switch; STROBE, CHOP, PHASE[1:0] to pins
```

## Results

Every figure below comes from a `.ci/run` on a clean clone of the present circuit (CI), unless its run says otherwise. The benches' boards hold 5 pF on each of the analog pins RREF1, RREF2, BP, BN, E1, E2, SENSEP and SENSEN that they do not drive from a source, a load that the floating loop needs (the datasheet's operating conditions). The excitation core is simulated from its extracted layout (capacitance only) in every bench. The bias cell, the IA, its mux, the test pair and the kit's standard cells are simulated from their schematics, so whole-circuit rows read "met on the schematic". The model bench compares the real-number model with the transistors at tt_1v80_27C, and the sequencer bench and the flow run without an analog corner. The datasheet is doc/datasheet.md. Every whole-circuit bench runs at ngspice's default tolerance, which leaves up to about 0.16 percentage point of simulator error in the ratio errors at ss_1v62_0C: the function bench there reads 0.166% at Rx = 10 kohm, against 0.0018% to 0.0066% at reltol = 1e-5, which CI cannot afford (doc/notes/simulator-tolerance.md). The whole-circuit benches simulate the extracted core with its parallel fingers merged (doc/notes/simulation-cost.md).

| Row | Limit | Figure | Run |
|---|---|---|---|
| Ratio error, Rx = 50 kohm, typical | at most 0.25% | 0.024% | function, tt_1v80_27C (CI) |
| Ratio error, Rx 10 to 100 kohm, Rref 100 kohm | at most 0.25% (stretch 0.05%) | 0.0015% to 0.193% (0.166% to 0.193% at ss_1v62_0C at 10 and 31.6 kohm, so the stretch goal is missed there) | function, all three corners (CI) |
| Ratio error of the first measurement after reset, discharged capacitors | at most 0.25% | 0.0028% to 0.085% (0.085% at ss_1v62_0C) | startup, all corners, Rx = 50 kohm (CI) |
| Offset before calibration, input-referred | reported | 0.00002 uV to 0.00081 uV (no mismatch) | function, all corners (CI) |
| Supply current, Rref = 100 kohm | at most 18 uA (stretch 10 uA) | 5.95 uA | function, tt_1v80_27C (CI) |
| Charge imbalance, 20 chop periods | at most 0.1% | 0.0533% to 0.0594% over 10 mismatch samples | imbalance, tt_1v80_27C (CI) |
| OFA phase margin, pfet pass device | at least 55 deg | 73.5 deg worst | ofa_loop, all corners, Rref 10 kohm and 1 Mohm, both chop states, extracted core (CI) |
| OFA phase margin, nfet pass device | at least 55 deg | 69.6 deg worst | ofa_loop, as above |
| Lesser OFA margin of the drawn core | at least 55 deg | 69.6 deg | ofa_loop in excitation_core.toml (CI, SIGNOFF PASS with DRC and LVS) |
| Test-mode ratio, mismatch | 0.4975 to 0.5025 | 0.49956 to 0.50056 | testmode, tt_1v80_27C, 10 samples (CI) |
| Input-referred noise, 10 Hz to 10 kHz | at most 10 uVrms | 7.76 to 9.60 uVrms | noise, all corners (.noise estimate, CI) |
| IA differential phase margin | at least 55 deg | 89.2 deg worst | ia_loop, all corners (CI) |
| IA common-mode phase margin | at least 55 deg | 86.7 deg worst | ia_loop, all corners (CI) |
| Model's ratio error against the transistors' | at most 0.1 pp | 0.0477 pp (Rx 10 kohm), 0.0483 pp (Rx 100 kohm) | model, tt_1v80_27C, model against the transistors (CI) |
| Failed checks of the sequencer bench | 0 | 0 | sequencer, no corner |
| Outputs unknown after reset | 0 | 0 | sequencer, no corner |
| Sequencer setup slack, 5% derate | at least 0 ns | 9.38 ns (ss_100C_1v60), 9.81 ns (ff_n40C_1v95) | flow, routed |
| Sequencer hold slack, 5% derate | at least 0 ns | 0.631 ns (ss_100C_1v60), 0.159 ns (ff_n40C_1v95) | flow, routed |
| Sequencer detailed-route violations | 0 | 0 | flow, routed |

Rows of the project's own, in signoff/julion.toml:

| Row | Limit | Figure | Run |
|---|---|---|---|
| Loop current against VEX / Rref | -3% to 3% | -0.28% to -0.25% | function, all corners, Rx 10 to 100 kohm (CI) |
| Leakage, worst I(Rref) - I(Rx) | at most 200 pA | 15 pA to 128 pA (128 pA at ff_1v98_70C, Rx 100 kohm) | function, as above (CI) |
| Common-mode step residue, 600 us to 800 us after a 1 pC step | at most 2% of its peak | 0.57% worst | ofa_loop, all corners, both Rref (CI) |
| OTA tail headroom with the real bias cell | at least 0.15 V | 0.47 V (pfet OFA), 0.57 V (nfet OFA) at ss_1v62_0C | ofa_loop_bias, all corners, Rref 10 kohm (CI) |
| OTA input-pair headroom with the real bias cell | at least 0.15 V | 0.290 V (pfet OFA), 0.192 V (nfet OFA) at ff_1v98_70C | ofa_loop_bias, all corners, Rref 1 Mohm (CI) |
| IA closed-loop bandwidth | 1.22 kHz to 2 kHz | 1.27 kHz (ff_1v98_70C) to 1.52 kHz (ss_1v62_0C) | ia_loop, all corners (CI) |
| Model's loop current after BYP opens against the transistors' | at most 5 pp of VEX / Rref | 1.78 pp (Rx 10 kohm), 2.85 pp (Rx 100 kohm) | model, tt_1v80_27C (CI) |
| Excitation noise at the sensor, Rx = Rref = 100 kohm | at most 30 uVrms | 46.6 to 57.9 uVrms, **not met** | excitation_noise, all corners (.noise estimate, CI) |
| Ratio scatter of one reading from that noise | at most 0.03% | 0.047% to 0.058%, **not met** | excitation_noise, all corners (.noise estimate, CI) |
| Ratio scatter of one reading, Rx = 10 kohm | at most 0.045% | 0.048% to 0.054%, **not met** | reading_noise, all corners (.noise estimate, CI) |
| Ratio scatter of one reading, Rx = 100 kohm | at most 0.03% | 0.029% to 0.032%, **not met** at tt and ff | reading_noise, all corners (.noise estimate, CI) |

The noise of one sample, referred to the IA input and taken over the whole band, is 4.2 to 4.7 uV (sample_noise_uv, noise bench, all corners, .noise estimate, signoff sim), against 29.5 uV with the IA before its output capacitors.

The excitation-noise rows and the two reading-scatter rows stay in signoff/pending and are printed as unmet. Each names the records of three designs that did not reach the limit (doc/notes/excitation-noise/ and doc/notes/reading-noise/), as its out_of_reach list in signoff/julion.toml. The host samples OUTP - OUTN at an instant, so the noise of one sample is taken over the IA's whole bandwidth (sample_noise_uv), and the scatter of one reading combines it with the excitation noise that the IA's bandwidth passes (bench reading_noise).

`.ci/run` prints each bench's CPU minutes summed over its runs, each planted fault's rerun on its own line, their sum, the CPU time of every process of `make check` and its wall time, and it fails when a run's CPU time cannot be read. In a clean-clone CI run on this 8-core machine `make check` took 2033 s and 241 CPU minutes, and in a second clean-clone run of the same circuit 2261 s and 269 CPU minutes (101 passed, 0 failed in both), within the 45 minutes that CI aims at on 8 cores but over its 200 CPU minutes, so a 2-core machine of the same speed would need 120 to 135 minutes, more than CI's limit. The imbalance bench takes half of it (10 mismatch samples of 82.4 ms, 121 to 145 CPU minutes), then function (12 runs, 41 to 42), testmode (10 samples, 37 to 41), the model bench and its planted fault (about 20) and startup (10 to 11); everything else takes about 10. The whole-circuit runs cost a third of what they did (a function run at most 3.9 CPU minutes against 12.6 to 14.2) since they simulate the extracted core with its parallel fingers merged and solve with KLU; most of what is left is the time steps that ngspice takes after each clock edge and the evaluation of the kit's transistors at each of them (doc/notes/simulation-cost.md). A reduced top level for the imbalance bench moved its figure by 0.0145 percentage point, three times what is allowed (doc/notes/imbalance.md).

The excitation core is 542 um by 198 um (107166 um2, excitation_core.area_um2, CI run of signoff/excitation_core.toml). Its layout is drawn by layout/excitation_core.tcl (doc/notes/layout.md):

![Excitation core](doc/excitation_core_layout.png)

The blocks were also run once at the crossings of the ranges, outside CI, with `make crossings` (doc/crossings.md). Every row holds there except the two excitation noise rows.

## Use

On a fresh machine with the tools below:

```
make run      # netlists the cells, compiles the RTL and runs the function bench at tt_1v80_27C, Rx = 50 kohm
make check    # builds everything (netlists, RTL, the core's layout), runs the unit tests and `signoff run` on each configuration in signoff/
```

Longer records stay out of CI and are committed with their results:

```
make model-sweep   # the model over Rx at Rref = 10 kohm, 100 kohm and 1 Mohm (doc/model_sweep.md and .png)
make plots         # reruns drive_start and ofa_loop for doc/drive_start.png and doc/ofa_margins.png
make ratio-plot    # doc/ratio_error.png from the sweep and the function runs of the last `make signoff`
make flow-plot     # doc/sequencer_layout.png from the flow's final database
make crossings     # the crossing corners (doc/crossings.md)
make tolerance     # the function bench at four tolerances (doc/notes/simulator-tolerance.md)
```

The sign-off also runs five planted faults, each a patch in tests/faults/ that signoff applies to a copy of the project: the IA's output capacitors a digit short (caught by the IA's bandwidth row), CM2 on the pass device's source in the core's layout script (the core's phase margin, in signoff/excitation_core.toml), the test pair's TST driver inverted in the top level (the model's agreement with the transistors), the IA mux's swapped reference pair wired unswapped (the ratio error at the typical corner) and the IA mux changing pair a cycle early in the RTL (the sequencer bench). doc/notes/planted-faults.md gives their figures.

`make run` prints, among others, `rx_measured_ohm` (the host's Rx from the three phases), `ratio_error_pct`, `offset_uv`, `supply_ua`, the loop current at every STROBE (`iloop_na`), its worst error against VEX / Rref with its sign (`iloop_error_pct`), I(Rref) - I(Rx) at every STROBE (`loop_mismatch_pa`) and the largest magnitude of that difference (`loop_leakage_pa`). `.ci/run` checks the tools, installs pytest, calls `make check` and ends with a line of counts.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, 0 C to 70 C |
| VEX | input | excitation reference, 100 mV above VSS |
| IBIAS | input | 500 nA bias current, sunk by the IP (the pin sits at 0.62 V to 0.71 V over the corners in the bias development deck, doc/notes/bias.md) |
| CLK | input | 32.768 kHz clock |
| RST_N | input | asynchronous reset, active low |
| TEST | input | test mode with the on-chip pair |
| RREF1, RREF2 | analog | reference resistor, 10 kohm to 1 Mohm |
| BP, BN | analog | storage capacitor C3, 220 nF |
| E1, E2 | analog | isolation capacitors C1 and C2, 1 uF, to the floating and grounded electrodes |
| SENSEP, SENSEN | analog | sense inputs at the floating and grounded electrodes |
| OUTP, OUTN | analog | IA output, differential gain 4, common mode VDD/2, 5 pF each |
| STROBE | output | high for one cycle before the host samples OUTP - OUTN at its falling edge |
| PHASE1, PHASE0 | output | 0 offset, 1 reference, 2 sensor |
| CHOP | output | direction of the current in this half period |

## Sequence

A half period is 64 clock cycles. BYP closes at cycle 0 while the E2 side of the chopper opens, so the charge on BP and BN returns through the sensor, and the E1 side opens at cycle 1. K3 (cycles 2 to 10), K1 (3 to 9), K4 (8 to 10) and K2 (9) recharge C3 and clamp E1 and E2. The chopper closes for the new half at cycle 12, BYP opens at 13 and STROBE is high in cycle 62. The IA inputs are shorted from cycle 0 and move to the new half's pair at cycle 2, once both chopper sides are open. The IA is reset from cycle 2 to 10 before each CHOP-high half only. Each phase lasts two chop periods, and the host takes (S_high - S_low) / 2 of the second one. A whole measurement is 6 chop periods (23.4 ms). TEST is synchronised and acts only in the dead time before a CHOP-high half. While it is high, K1 and K3 stay closed and K2 and K4 open.

## Tools

| Tool | Used for |
|---|---|
| xschem 3.4 | leaf-cell schematics, netlisted by `make netlists` |
| ngspice 45 with d_cosim and Icarus Verilog's libvvp | every bench; the RTL runs inside the whole-circuit benches |
| Icarus Verilog 13, Yosys with read_slang | RTL compile and synthesis check |
| sky130A in $PDK_ROOT | device models, Magic's device generators and the sky130_fd_sc_hd buffers |
| Magic 8.3 and netgen | drawing the excitation core from layout/excitation_core.tcl, its extraction and LVS |
| KLayout with its Python module ($PYTHON_EXE) | the kit's DRC deck, run by `signoff`, and the layout plot |
| Python 3 with pytest | the three-signal calibration of the strobe samples, the model bench, the flow's report reader and their tests |
| OpenROAD-flow-scripts in $FLOW_HOME (OpenROAD, Yosys) | the sequencer's flow, flow/run_flow.sh (doc/notes/flow.md) |
| matplotlib (PyPI) | the datasheet's plots and the model sweep's plot, outside CI |
| `signoff` | the project's sign-off command; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is listed in signoff/pending. `make layout` also runs its `signoff extract` for the core's extracted netlist, whose parallel fingers layout/merge_fingers.py merges for the whole-circuit benches |

The kit's sky130_fd_sc_hd SPICE netlist gives its transistors no junction areas. It is used as the kit ships it, so the switch drivers are simulated without drain and source junctions.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: bias, ofa_pfet, ofa_nfet, chopper, reset_switches, test_pair, ia_mux, ia |
| spice/ | excitation_core and julion_fe, hand-written SPICE |
| layout/ | the Magic script that draws the excitation core, its plot script, and the script that merges the extracted core's parallel fingers for simulation |
| rtl/ | julion_sequencer.sv |
| benches/ | ngspice decks, the board include, the calibration script, the model bench (benches/model/) and the sequencer's testbenches (benches/sequencer/) |
| model/ | the real-number model, its testbench and the sweep behind doc/model_sweep.md |
| flow/ | the sequencer's OpenROAD flow: configuration, SDC, per-corner STA and the report reader |
| plots/ | the script behind the datasheet's plots |
| signoff/ | julion.toml (whole front end, kind models), excitation_core.toml (drawn core, kind analog), the locked limits and the pending list |
| crossings/ | the crossing corners and the script behind doc/crossings.md (`make crossings`, outside CI) |
| doc/ | datasheet, design review, design notes, the crossing table, the model sweep and the plots |
| tests/ | unit tests, their cases and the planted faults (tests/faults/) |
