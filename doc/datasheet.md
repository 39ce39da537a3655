# Julion conductivity front end, SKY130

Julion drives a bipolar current with no DC part through a grounded electrode pair and reads the sensor ratiometrically against an external reference resistor Rref. Two operational floating amplifiers (OFAs) hold the voltage across Rref at VEX = 100 mV, so the loop current is VEX / Rref (100 nA to 10 uA for Rref from 1 Mohm to 10 kohm). The loop floats on an external 220 nF capacitor C3, which is recharged from the supply in every dead time, and a chopper reverses the current through the sensor every 1.95 ms. A capacitively coupled instrumentation amplifier (IA, gain 4) samples the offset, the voltage across Rref and the voltage across the sensor, and the host computes Rx from the three. An on-chip 50/100 kohm pair lets a tester check the whole signal path with no parts attached. The supply current is 5.8 uA at Rref = 100 kohm.

The circuit follows Q. Jia, X. Li and G. C. M. Meijer, "A Self-Adaptive Front-End for Grounded Conductivity Sensors in Liquid-Monitoring Applications", sections II and III.

## Block diagram

```
             VDD --K1--+ BP                           VREFH      VREFL   (bias: IBIAS mirror,
                       |                                |          |      VREFL/VREFH followers, VCM)
                  C3  ===  220 nF                  ofa_pfet   ofa_nfet
                       |                              |  ^       |  ^
             VSS --K3--+ BN      BP -[pfet pass]- RREF1 -- Rref -- RREF2 -[nfet pass]- N
                       |                                                               |
                       +------ chopper: CHA (N-E1, BN-E2), CHB (N-E2, BN-E1), BYP (N-BN)
                                  |                              |
                     VSS --K2-- E1 -- C1 1 uF -- X -- Rx -- G -- C2 1 uF -- E2 --K4-- VSS

  IA mux: SENSEP/SENSEN, RREF1/RREF2 (swapped in CHOP-low halves), test pair --> IA (gain 4,
  bandwidth about 1.4 kHz set by 188 pF of MOS capacitance on each output) --> OUTP, OUTN
  sequencer (32.768 kHz) --> every switch; STROBE, CHOP, PHASE[1:0] to pins
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| VEX | input | excitation reference, 100 mV above VSS, up to 10 kohm source impedance |
| IBIAS | input | 500 nA bias current, sunk by the IP (the pin sits at 0.62 V to 0.71 V) |
| CLK | input | 32.768 kHz clock |
| RST_N | input | asynchronous reset, active low |
| TEST | input | test mode with the on-chip pair, synchronised on chip |
| RREF1, RREF2 | analog | reference resistor, 10 kohm to 1 Mohm |
| BP, BN | analog | storage capacitor C3, 220 nF |
| E1, E2 | analog | isolation capacitors C1 and C2, 1 uF, to the floating and the grounded electrode |
| SENSEP, SENSEN | analog | sense inputs at the floating and the grounded electrode |
| OUTP, OUTN | analog output | IA output, differential gain 4, common mode VDD/2, up to 5 pF each |
| STROBE | output | high for one clock cycle; the host samples OUTP - OUTN at its falling edge |
| CHOP | output | direction of the current in this half period (1: CHA, N to E1) |
| PHASE1, PHASE0 | output | 0 offset, 1 reference, 2 sensor |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Rref | 10 | 100 | 1000 | kohm |
| Rx | 0.1 Rref | | Rref | |
| Clock | | 32.768 | | kHz |
| IBIAS | | 500 | | nA |
| VEX | | 100 | | mV |
| C3 | | 220 | | nF |
| C1, C2 | | 1 | | uF |
| Capacitance on each of RREF1, RREF2, BP, BN, E1, E2, SENSEP and SENSEN (pad and board) | | 5 | | pF |

The grounded electrode may sit at the board's ground, which also returns VSS, as in every figure below. Every figure below was simulated with 5 pF on each of these pins (benches/frontend_board.spice in the whole-circuit benches; a block bench holds it on those of them that it does not drive from a source). The floating loop needs this capacitance: with none on them, the charge balance and the ratio error at ss_1v62_0C fail (transistor-level transients of the whole front end without the load, which are not among the project's benches).

## Electrical characteristics

The figures come from `signoff run signoff/julion.toml` in CI at the corners tt_1v80_27C, ss_1v62_0C and ff_1v98_70C, with Rref = 100 kohm unless noted. "Extracted" means the excitation core's extracted layout alone, and "schematic" means the whole front end with the extracted core and every other block from its schematic. The noise figures are estimates from .noise, because ngspice's devices are silent in a transient.

| Parameter | Conditions | Min | Typ | Max | Unit | Run, netlist |
|---|---|---|---|---|---|---|
| Ratio error after calibration | Rx = 50 kohm | | 0.024 | | % | function, tt, schematic (CI) |
| Ratio error after calibration | Rx = 10, 31.6 and 100 kohm | 0.0015 | 0.0015 to 0.050 | 0.193 | % | function, all corners, schematic (CI) |
| Ratio error of the first measurement after reset | discharged C1 to C3, Rx = 50 kohm | 0.0028 | 0.023 | 0.085 | % | startup, all corners, schematic (CI) |
| Loop current error against VEX / Rref | at every STROBE, Rx 10 to 100 kohm | -0.28 | -0.25 | -0.25 | % | function, all corners, schematic (CI) |
| I(Rref) - I(Rx) at the STROBEs | Rx 10 to 100 kohm | 15 | 18 to 24 | 128 | pA | function, all corners, schematic (CI; 128 pA at ff, 100 kohm) |
| Net charge per chop period | Rx = Rref = 100 kohm, 20 periods, 10 mismatch samples | 0.053 | | 0.059 | % of a half's charge | imbalance, tt, schematic (CI) |
| Supply current | Rx = 50 kohm | | 5.95 | | uA | function, tt, schematic (CI) |
| OFA phase margin, pfet pass device | Rref 10 kohm and 1 Mohm, both chop states | 73.5 | | | deg | ofa_loop, all corners, extracted (CI) |
| OFA phase margin, nfet pass device | as above | 69.6 | | | deg | ofa_loop, all corners, extracted (CI) |
| Residue of a 1 pC common-mode step, 600 to 800 us after it | Rref 10 kohm and 1 Mohm | | | 0.57 | % of its peak | ofa_loop, all corners, extracted (CI) |
| OTA tail headroom | VREFH from the bias cell | 0.47 | | | V | ofa_loop_bias, all corners, schematic (CI) |
| OTA input-pair headroom | VREFL from the bias cell, Rref = 1 Mohm | 0.192 | | | V | ofa_loop_bias, all corners, schematic (CI) |
| IA differential phase margin | | 89.2 | | | deg | ia_loop, all corners, schematic (CI) |
| IA common-mode phase margin | | 86.7 | | | deg | ia_loop, all corners, schematic (CI) |
| IA closed-loop bandwidth | | 1.27 | 1.43 | 1.52 | kHz | ia_loop, all corners, schematic (CI) |
| IA open-loop gain | +-0.2 V per side | 101.4 | 103.2 | 103.6 | dB | ia_loop, all corners, schematic (CI) |
| Input-referred noise of the IA | 10 Hz to 10 kHz | 7.76 | 8.45 | 9.60 | uVrms | noise, all corners, schematic (.noise estimate, CI) |
| Noise of one sample, input-referred | whole band, 10 Hz to 10 MHz | 4.21 | 4.42 | 4.73 | uVrms | noise, all corners, schematic (.noise estimate, CI) |
| Excitation noise at the sensor | Rx = Rref = 100 kohm, 10 Hz to 10 kHz | 46.6 | 51.3 | 57.9 | uVrms | excitation_noise, all corners, schematic (.noise estimate, CI) |
| Ratio scatter of one reading | Rx = 10 kohm, IA and excitation noise | 0.048 | 0.050 | 0.054 | % rms | reading_noise, all corners (.noise estimate, CI) |
| Ratio scatter of one reading | Rx = 100 kohm, IA and excitation noise | 0.029 | 0.030 | 0.032 | % rms | reading_noise, all corners (.noise estimate, CI) |
| Test-mode ratio | on-chip pair, 10 mismatch samples | 0.49956 | | 0.50056 | | testmode, tt, schematic (CI) |
| Offset before calibration, input-referred | Rx = 50 kohm, no mismatch | | 0.00005 | | uV | function, tt, schematic (CI) |
| Model's ratio error against the transistors' | Rx = 10 and 100 kohm | | 0.048 | | percentage points | model, tt, model against schematic (CI) |
| Model's loop current after BYP opens against the transistors' | first 400 us of each half, Rx = 10 and 100 kohm | | 1.8 to 2.8 | | % of VEX / Rref | model, tt (CI) |
| Sequencer slack, 5% derate | setup, ss_100C_1v60 and ff_n40C_1v95 | 9.38 | | | ns | flow, routed sky130_fd_sc_hd |
| Sequencer slack, 5% derate | hold, ss_100C_1v60 and ff_n40C_1v95 | 0.159 | | | ns | flow, routed sky130_fd_sc_hd |

The ratio error is largest at ss_1v62_0C. The whole-circuit benches run at ngspice's default tolerance, and a convergence run of the function bench at ss_1v62_0C (Rx = 10 kohm, present circuit) read 0.166% at that tolerance, 0.150% at reltol = 1e-4 and 0.0018% to 0.0066% at reltol = 1e-5 (doc/notes/simulator-tolerance.md), so these figures carry up to about 0.16 percentage point of simulator error, which reads as error of the front end. The two runs at reltol = 1e-5 read under 0.01% there; no run ten times tighter than those was made.

## Sequence

The sequencer runs on the rising edge of CLK. A half period is 64 cycles (1.95 ms), a chop period 128 cycles and a whole measurement 6 chop periods (23.4 ms). The loop current never stops. In the dead time BYP closes the loop on chip, C3 is recharged through K1 and K3, and K2 and K4 clamp the chip side of the isolation capacitors.

```
cycle               61 62 63 0  1  2  3  4  5  6  7  8  9  10 11 12 13 14  ~ 61 62 63
BYP                 _________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____ ~ _________
old pair, E2 side   ‾‾‾‾‾‾‾‾‾\____________________________________________ ~ _________
old pair, E1 side   ‾‾‾‾‾‾‾‾‾‾‾‾\_________________________________________ ~ _________
new pair, E1 and E2 _____________________________________________/‾‾‾‾‾‾‾‾ ~ ‾‾‾‾‾‾‾‾‾
K3                  _______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________ ~ _________
K1                  __________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________ ~ _________
K4                  _________________________________/‾‾‾‾‾‾‾‾\___________ ~ _________
K2                  ____________________________________/‾‾\______________ ~ _________
IA reset (1)        _______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________ ~ _________
IA inputs shorted   _________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____ ~ _________
STROBE              ___/‾‾\_______________________________________________ ~ ___/‾‾\__
PHASE (2)           =========X============================================ ~ =========
IA mux pair         ===============X====================================== ~ =========
CHOP                =============================================X======== ~ =========
```

(1) only in the dead time before a CHOP-high half. (2) changes only before a CHOP-high half, every second chop period.

| Cycle | Event |
|---|---|
| 0 | BYP closes and the E2 side of the chopper opens; the IA inputs are shorted |
| 1 | the E1 side of the chopper opens |
| 2 | K3 closes; the IA mux takes the new pair; the IA reset closes before a CHOP-high half |
| 3 | K1 closes and recharges C3 |
| 8, 9 | K4 and then K2 clamp E2 and E1 to VSS |
| 10 | K2 and K1 open |
| 11 | K4 and K3 open; the IA reset opens |
| 12 | CHA or CHB closes for the new half; CHOP changes |
| 13 | BYP opens and the sensor current starts; the IA inputs leave the short |
| 62 | STROBE is high for one cycle |

The phases follow in the order offset (PHASE 0, IA inputs shorted to SENSEN), reference (PHASE 1, IA inputs on RREF1 and RREF2, swapped in CHOP-low halves) and sensor (PHASE 2, IA inputs on SENSEP and SENSEN), each for two chop periods with the CHOP-high half first. PHASE changes only in the dead time before a CHOP-high half. After reset the sequence starts at cycle 10 of the dead time before a CHOP-high half, at PHASE 0.

## Three-signal calibration

For each phase the host takes the two STROBE samples of the second chop period and forms

    V = (S_high - S_low) / 2

where S_high is the sample of the half with CHOP high. The IA is reset once per chop period, before its CHOP-high half, so the reset level, its kT/C noise and the IA's offset cancel in the difference. With Voff, Vref and Vx from the three phases,

    Rx = Rref (Vx - Voff) / (Vref - Voff)

The gain of the IA, VEX and the loop current cancel in the ratio. What remains is the difference between the currents of Rref and Rx (leakage into the loop nodes), the IA's gain change between the signal levels of Vref and Vx, the offset of the swapped reference switches that Voff does not contain, and the settling at STROBE. The first sample after a change of PHASE belongs to the first chop period, which the host discards.

## Noise of one reading

The host samples OUTP - OUTN at an instant, so one sample holds the IA's noise over its whole closed-loop bandwidth, not only the 10 kHz band of the noise row. The IA's bandwidth is set by about 188 pF of MOS capacitance on each output, so the noise of one sample is the kT/(beta C) noise of that capacitance: 4.4 uV referred to the input at tt_1v80_27C (4.2 to 4.7 uV over the corners), where the 10 Hz to 10 kHz figure is 8.45 uV (noise bench, .noise estimates). The IA with a 9 pF Miller capacitor and an 85 kHz bandwidth held 29.5 uV per sample.

The excitation noise is the noise of the loop current, seen as a voltage across the sensor: 51 uVrms at tt_1v80_27C from 10 Hz to 10 kHz with Rx = Rref = 100 kohm (excitation_noise bench, .noise estimate). A sample sees it through the IA's bandwidth, about 31 uV in the reference and sensor phases. Each of Vx - Voff and Vref - Voff holds two samples of each of two halves, read 7.8 ms apart, so their noise is taken as uncorrelated. One reading's ratio then scatters by 0.051% rms at Rx = 10 kohm and 0.031% rms at Rx = 100 kohm at tt_1v80_27C (reading_noise bench, .noise estimates), against the 0.045% and 0.03% of the plan. Where the noise of successive readings is independent, averaging N readings divides the scatter by the square root of N. This was estimated, not simulated.

## Real-number model

model/julion_fe_model.sv is a real-number SystemVerilog model of the front end for the chip's simulations. It instantiates the sequencer's RTL, so STROBE, CHOP and PHASE are the same as on silicon, and computes OUTP and OUTN from the loop current, the leakage difference, the IA's gain, offsets and settling, with optional seeded noise of one sample. Its parameters come from block benches at the same corner (doc/notes/model.md). Its defaults, but the board's and the test pair's nominal values, are the model bench's values at tt_1v80_27C with Rx = 100 kohm, and the model bench writes those of any other corner into a parameter file that the model reads. The OFAs are described by the crossover of their loops, the charge that each half loses when the sensor current starts, and the drop, onset and overshoot decay of the current through Rref, so the model's current over the first 400 us of a half follows the transistors' within 1.8% (Rx = 10 kohm) and 2.8% (Rx = 100 kohm) of VEX / Rref (model bench, tt_1v80_27C, CI). At tt_1v80_27C its ratio error differs from the transistors' by 0.048 percentage point at Rx = 10 and 100 kohm (same run). doc/model_sweep.md and the plot below use the parameters of that run: without noise the model reads +0.0067% to +0.047%, growing with Rx / Rref, and one reading scatters by 0.025% to 0.052% with the noise of one sample. The transistor points are the function runs of the same CI run, at the default tolerance (up to about 0.16 point of simulator error at ss_1v62_0C).

![Ratio error against Rx](ratio_error.png)

## Layout

The excitation core (both OFAs with their pass devices, the chopper and K1 to K4) is drawn and passes DRC and LVS. It measures 541.9 um by 197.8 um (107166 um2, excitation_core.area_um2). Each OTA input pair is one 18-finger device with its dummies at its ends inside one guard ring. The bias cell, the IA, its mux and the test pair are not drawn yet. The sequencer is placed and routed on sky130_fd_sc_hd (doc/notes/flow.md). It takes 236 cells (2525 um2, 45 registers) on a 73.7 um square die and is routed with no violation. With a 5% derate the worst setup slack is 9.38 ns at ss_100C_1v60 and 9.81 ns at ff_n40C_1v95, set by the 10 ns bound on the TEST input, and the worst hold slack is 0.631 ns and 0.159 ns (flow bench).

![Excitation core](excitation_core_layout.png)

## Main curves

The loop current around the start of a drive half shows the step of the floating electrode. The current drops to about 69% of VEX / Rref when BYP opens, is back at 100% after 80 us (CHOP low) to 99 us (CHOP high), overshoots by 4.1% (CHOP low) to 7.0% (CHOP high) and is within 0.7% of VEX / Rref 400 us after the start (drive_start bench, tt_1v80_27C, Rx = Rref = 100 kohm, schematic with the extracted core, `make plots` on the present circuit). At the STROBEs, 1.5 ms after the start, it is within 0.26% of VEX / Rref at every corner (function bench).

![Loop current at the start of a drive half](drive_start.png)

The OFA margins change little with Rref up to 316 kohm and fall at 1 Mohm, where the pass devices' transconductance is lowest (ofa_loop bench, every corner, Rref from 10 kohm to 1 Mohm, extracted core). The plot is of the present core (`make plots`, extracted core with its fingers merged, Rref 10 kohm, 31.6 kohm, 100 kohm, 316 kohm and 1 Mohm): 69.6 deg worst at 1 Mohm, at ff_1v98_70C, as in CI.

![OFA phase margin against Rref](ofa_margins.png)

## Test procedure

Test mode needs the supply, VEX, IBIAS and the clock, and no Rref, capacitor or electrode.

1. Apply VDD between 1.62 V and 1.98 V, VEX = 100 mV (source impedance up to 10 kohm), IBIAS = 500 nA and the 32.768 kHz clock.
2. Hold TEST high and release RST_N. TEST passes a two-stage synchroniser, so the first chop period after release runs in normal mode and gives two STROBEs at PHASE 0, which the tester discards. The sequencer enters test mode in the dead time before the second CHOP-high half and restarts at PHASE 0.
3. In test mode, TST connects the on-chip Rref_t (100 kohm) between RREF1 and RREF2 and Rx_t (50 kohm) between E1 and E2. K1 and K3 stay closed and K2 and K4 stay open. The IA reads Rref_t and Rx_t at their own terminals through the test-pair inputs of its mux.
4. Sample OUTP - OUTN at the falling edges of STROBE with CHOP and PHASE. The entry that follows reset is not muted, so the next 12 STROBEs are one whole measurement. After any later change of TEST, STROBE stays low for one whole measurement (12 halves), and a change in the last two cycles before a CHOP-high half acts one chop period later.
5. Form Voff, Vref and Vx as in the three-signal calibration and the ratio (Vx - Voff) / (Vref - Voff). It must lie between 0.4975 and 0.5025. The testmode bench gives 0.49956 to 0.50056 over 10 mismatch samples at tt_1v80_27C (schematic with the extracted core, CI).

Test mode does not exercise the pfet OFA's step at the start of a CHOP-low half or the floating loop, because K3 holds BN at VSS and K1 holds BP at VDD. C3, the isolation capacitors, the clamps K2 and K4 and the charge balance are checked only in the application.

## Limits not met

| Row | Limit | Figure | Reason |
|---|---|---|---|
| Excitation noise at the sensor | at most 30 uVrms | 46.6 to 57.9 uVrms | The OTAs' second stages dominate, and their current is held at about 6 nA by the inner loop's stability at Rref = 1 Mohm. Three designs are recorded in doc/notes/excitation-noise/. |
| Ratio scatter of one reading from that noise | at most 0.03% | 0.047% to 0.058% | It follows from the excitation noise. |
| Ratio scatter of one reading, Rx = 10 kohm | at most 0.045% | 0.048% to 0.054% | The IA's noise of one sample is 4.2 to 4.7 uV against about 3.5 uV. Three designs are recorded in doc/notes/reading-noise/. |
| Ratio scatter of one reading, Rx = 100 kohm | at most 0.03% | 0.029% to 0.032% | Set by the excitation noise. |
| Ratio error, stretch goal | at most 0.05% | up to 0.193% at ss_1v62_0C | Includes up to about 0.16 percentage point of simulator error at the default tolerance (0.0018% to 0.0066% at reltol = 1e-5, ss_1v62_0C, Rx = 10 kohm). A stretch goal gates nothing. |
