# Real-number model

model/julion_fe_model.sv is a SystemVerilog model of the whole front end with real-valued outputs. It instantiates rtl/julion_sequencer.sv as `sequencer`, so STROBE, CHOP, PHASE and every switch come from the RTL itself. The model evaluates its equations at every clock edge and at every change of a switch, which makes a whole measurement (23 ms) run in well under a second in Icarus Verilog 13. Verilator 5 reads it with `--lint-only --timing` without errors.

| Port | Direction | Description |
|---|---|---|
| clk, rst_n, test | input | as on the chip |
| outp, outn | output, real | IA outputs in volts, common mode VCM |
| strobe, chop, phase[1:0] | output | from the sequencer |

Every parameter has a default, so `julion_fe_model dut(.clk, .rst_n, .test, .outp, .outn, .strobe, .chop, .phase);` runs as it stands. The board's (RX = 50 kohm, RREF = 100 kohm, VEX, VCM, C_ISO) and the test pair's are nominal values; every other default is the model bench's value at tt_1v80_27C with Rx = 100 kohm, rounded to two to four digits, from `signoff sim signoff/julion.toml model --corner tt_1v80_27C`, which read the same gap_pp and start gaps as the CI run under Results. model/model_tb.sv with these defaults and RX = 100 kohm reads a ratio error of +0.04679% (Icarus, calibrated by benches/three_signal.py), against +0.04681% with that run's parameter file. For another corner or Rx, the model bench writes the values into its run folder's model_params.txt. Values come from #() or -P overrides, and a file named by `+model_params=FILE` with one `NAME = value` line per parameter (SI units, `#` for comments) overrides them by name at time zero. An unknown name or a garbled line stops the run. Noise is off unless NOISE = 1, and SEED then fixes the draws.

## Equations

In a drive half the loop current is

    I = (VEX + VREF_ERROR + OFAP_OFFSET - OFAN_OFFSET) / (Rref + Rx / A)

where VREF_ERROR is VREFH - VREFL - VEX and each offset is the Rref pin's level against its reference with the sensor idle. A is OFAN_GAIN in a CHOP-high half, where N steps up by Vx, and OFAP_GAIN in a CHOP-low half, where BP steps down by Vx. Either pass gate must then move by Vx, which costs Vx / A across Rref. In the dead time BYP carries the loop and I has no Rx term.

- When BYP opens, the current through Rref falls by a share D of I and the loop wins it back. The share missing t seconds later is

      d(t) = D ((1 + a) exp(-wc t) - a exp(-t / T_tail) - exp(-t / T_onset))

  where wc is 2 pi times the loop's crossover, T_onset the time constant of the drop and T_tail that of the overshoot's decay. D and the half's loss grow with Vx (OFAx_DROP and OFAx_LOSS are per volt), and a is set so that the integral of d(t) equals the loss: a = (L / D + T_onset - 1 / wc) / (1 / wc - T_tail), with L the lost charge over I. The nfet OFA recovers CHOP-high halves (OFAN_*) and the pfet OFA CHOP-low halves (OFAP_*). The sensor carries the same current less the leakage.
- Rx carries I - I_leak, with I_leak = LEAK + LEAK_SLOPE Vx + LOOP_CAP I / C_ISO for each half. The last term is the displacement current of the loop nodes that ramp with C1 or C2 (I / C_ISO = 1 V/s at 1 uA).
- The IA mux gives INP and INN from the selected pair. RREF1 and RREF2 swap places in CHOP-low halves of the reference phase (refx), and the shorted inputs follow the negative side.
- The IA stores the input difference while its reset is closed. After the reset its output is G (v_in - v_stored + delta_pair + IA_OFFSET + n), settling with IA_TAU between events.
- G = (Cin / Cfb) / (1 + 1 / (A(v) beta)) with beta = Cfb / (Cin + Cfb + Cpar), and A(v) moves from IA_AOL at rest to IA_AOL_SWING at 0.4 V between the outputs, quadratically in the output.
- delta_pair is the offset that each pair's switches leave against the shorted inputs: IA_REF_OFFSET (ref) and IA_REFX_OFFSET (refx), and IA_SNS_SQUARE_HIGH Vx^2 and IA_SNS_SQUARE_LOW Vx^2 for the sensor pair in each half. Only their differences reach a reading, (IA_REF_OFFSET - IA_REFX_OFFSET) / 2 on Vref and (IA_SNS_SQUARE_HIGH - IA_SNS_SQUARE_LOW) Vx^2 / 2 on Vx.
- With noise on, each drive half scales I by 1 + (EXC_NOISE_RMS / VEX) N(0, 1) and adds IA_NOISE_RMS N(0, 1) at the IA input. The host samples the outputs at an instant, so both are the noise that one sample holds. IA_NOISE_RMS is the IA's output noise over the whole band (10 Hz to 10 MHz) over its closed-loop gain, and EXC_NOISE_RMS is the excitation noise at the sensor with Rx = Rref, a share of VEX at any Rref, weighted by a first-order response at the IA's loop crossover. Both are .noise estimates, so a draw per half is an estimate as well.
- Test mode replaces Rx and Rref by RX_TEST and RREF_TEST on the test pair's sense nodes.

Neither C3's droop nor its recharge by K1 to K4 is modelled. The droop moves the loop current by the droop over the OFA gain (3 uV across Rref at 10 uA), in the same way in every phase, so it cancels in the ratio.

## Parameters

benches/model/model_bench.py is the command of bench `model`. It writes its own decks into the run folder, each with the run's $SIGNOFF_HEADER and $SIGNOFF_NETLIST (extracted excitation core, schematics of the other cells), and runs at most three ngspice jobs at once.

| Parameter | Bench | How |
|---|---|---|
| VREFL, VREF_ERROR, OFAP_OFFSET, OFAN_OFFSET | loop | operating point of bias, excitation core, test pair, mux and IA, BYP and K3 closed, at the run's Rx |
| OFAN_GAIN, OFAP_GAIN | loop | Vx over the drop of the voltage across Rref from the idle state, CHA and CHB closed, Rx = 100 kohm |
| OFAN_CROSSOVER, OFAP_CROSSOVER | loop | crossover of the loop gain of the OFA that recovers the half, broken at its sense pin (FBN in CHOP-high, FBP in CHOP-low), at the run's Rx |
| LEAK, LEAK_SLOPE | loop | I(Rref) - I(Rx) in each chop state at Rx = 10 kohm and 100 kohm, sensor pair selected |
| EXC_NOISE_RMS | loop, ia_ac | .noise spectrum of the closed loop at the sensor (CHA closed, Rx = Rref, 10 Hz to 1 MHz), weighted by a first-order low-pass at the IA's crossover |
| OFAN_LOSS, OFAP_LOSS | startup | transient of the same blocks with the sequencer through the kit's drivers, charge that the sensor misses in the second CHOP-high and CHOP-low halves against its current at STROBE, over that current and Vx |
| OFAN_DROP, OFAN_ONSET, OFAN_TAIL (and OFAP_) | startup | the current through Rref over the first 400 us after BYP opens in the same halves, as a share of its value at STROBE; the three are fitted (downhill simplex) for the least largest difference, with the crossover and the loss held |
| LOOP_CAP | startup | I(Rref) - I(Rx) at the STROBE less the DC leakage, times C_ISO / I |
| IA_CIN, IA_CFB | netlist | the IA's MIM units, with the corner's capacitance per area |
| IA_AOL, IA_AOL_SWING, IA_CPAR, IA_TAU, IA_NOISE_RMS | ia_ac | open-loop gain at 1 mHz, feedback factor at 10 Hz, crossover of the differential loop, output .noise from 10 Hz to 10 MHz with Rx = 50 kohm over the closed-loop gain |
| IA_OFFSET, IA_REF_OFFSET, IA_REFX_OFFSET, IA_SNS_SQUARE_HIGH, IA_SNS_SQUARE_LOW | ia_tran | bias, mux and IA through the three phases with the sequencer, the Rref pins at the loop's levels through 1 kohm and the sensor node at the loop's Vx |

The IA bench drives its switches from the sequencer's bridge through 1 kohm, which halves its run time against the kit's buffers (57 s against 100 s for a whole measurement in a development run) and moved the reference reading by 5 uV at the IA input. The operating points run with reltol = 1e-6, because the leakage is 1e-5 of the loop current.

The command writes model_params.txt into the run folder, runs the model's testbench model/model_tb.sv with it at the run's Rx and Rref = 100 kohm, and runs benches/function.sp on the same header and netlist, with spice/julion_fe.spice inlined. Both strobe logs are calibrated by benches/three_signal.py. It prints every parameter (model_*), each run's time, both signed ratio errors, `gap_signed_pp` (model minus transistors) and `gap_pp`, its magnitude, which the row model_agreement holds to 0.1 pp. The model runs with +wave as well, which logs its current through Rref every microsecond over the first 400 us of the same two halves that the start-up bench records. `start_gap_high_pp` and `start_gap_low_pp` are the largest differences from the transistors' current in each half, in percent of VEX / Rref, and `start_gap_pp`, the larger of the two, is held to 5 by the row model_drive_start.

## Results

Clean-clone CI run of the present circuit (`.ci/run`, model bench at tt_1v80_27C, Rx = 10 kohm and 100 kohm, the extracted core with its parallel fingers merged and the schematics of the other cells, default tolerance).

| Figure | Rx = 10 kohm | Rx = 100 kohm |
|---|---|---|
| Model ratio error | -0.0020% | +0.0468% |
| Transistor ratio error | -0.0497% | -0.0015% |
| gap_pp | 0.048 | 0.048 |
| start_gap_high_pp, start_gap_low_pp | 1.78, 0.41 | 2.67, 2.85 |
| OFAN_CROSSOVER, OFAP_CROSSOVER | 2.04 kHz, 2.03 kHz | 1.80 kHz, 1.79 kHz |
| OFAN_DROP, OFAP_DROP (per volt of Vx) | 7.5, 5.5 | 3.4, 4.5 |
| OFAN_ONSET, OFAP_ONSET | 1.0 us, 0.7 us | 1.2 us, 3.4 us |
| OFAN_LOSS, OFAP_LOSS (per volt of Vx) | 46.5 us, 57.6 us | 23.0 us, 41.1 us |
| OFAN_TAIL, OFAP_TAIL | 51.9 us, 62.9 us | 41.9 us, 79.5 us |
| IA_TAU, IA_AOL | 106 us, 105.0 dB | 106 us, 105.0 dB |
| IA_NOISE_RMS (one sample), EXC_NOISE_RMS (through the IA) | 4.42 uV, 29.6 uV | 4.42 uV, 29.6 uV |
| Run times as the bench prints them (function, startup, ia_tran; other CI runs alongside) | 204 s, 57 s, 86 s | 196 s, 60 s, 89 s |

At Rx = 10 kohm the drop is only a few percent of the current, so the drop, onset and loss per volt are less certain there than at 100 kohm, and the largest difference from the transistors is set by the first microseconds after BYP opens, where the transistors' current falls through the switch's edge.

The transistors read about 0.05% more negative than the model at Rx = 10 kohm with the present IA, and most of it sits in the reference phase. We take it for the simulator's error on the charge of the IA's floating summing nodes at the default tolerance (doc/notes/simulator-tolerance.md), which the model does not carry. At Rx = 100 kohm it is the model that reads 0.047% more; that was not traced.

The sweep of doc/model_sweep.md (model/sweep.py, outside CI) takes the parameter file of the run at Rx = 100 kohm. The OFA gains and gain-bandwidths and the sensor pair's coefficients come from that Rx only and are used at every other Rx and Rref. The sensor pair's offset was measured at two points only (10 mV and 100 mV), and its square law is an assumption that matches both within 0.1 uV. The sweep was regenerated with the parameter file of the model bench's run at Rx = 100 kohm in a clean-clone CI run of the present circuit (tt_1v80_27C). Without noise the model reads +0.0066% to +0.047% over the sweep, growing with Rx / Rref at every Rref, where the sweep with the IA before its output capacitors read -0.0001% to +0.008%. At Rx = Rref = 100 kohm the transistors read 0.0015% in the same CI run, so at high Rx / Rref the model reads about 0.045 point more than the transistors (the model_agreement row reads 0.048 pp there); the cause was not traced. With the noise of one sample, one reading scatters by 0.025% to 0.052%, the larger values at Rx = 0.1 Rref.
