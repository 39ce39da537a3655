// Real-number model of the Julion front end around its own sequencer.

`timescale 1ns / 1ps

// Every default but the board's (RX, RREF, VEX, VCM, C_ISO), the test pair's and
// NOISE and SEED is the model bench's value at tt_1v80_27C with Rx = 100 kohm,
// rounded to two to four digits (bench model of signoff/julion.toml: extracted
// excitation core, schematics of the other cells, default tolerance). The bench
// writes the values of any other corner or Rx into its run folder's model_params.txt.
// Parameter values come from #() or -P overrides. A file named by the plusarg
// +model_params=FILE, with one "NAME = value" line per parameter in SI units,
// overrides them by name when the run starts, and an unknown name stops the run.
module julion_fe_model #(
    // BOARD
    parameter real RX = 50e3,
    parameter real RREF = 100e3,
    parameter real VEX = 0.1,
    parameter real VCM = 0.9,

    // TEST PAIR
    parameter real RX_TEST = 50e3,
    parameter real RREF_TEST = 100e3,

    // REFERENCES AND OFAS
    parameter real VREFL = 0.4671,            // VREFL level
    parameter real VREF_ERROR = -261.6e-6,    // VREFH - VREFL - VEX
    parameter real OFAP_OFFSET = 4.2e-6,      // V(RREF1) - VREFH with the sensor idle
    parameter real OFAN_OFFSET = -15.2e-6,    // V(RREF2) - VREFL with the sensor idle
    parameter real OFAP_GAIN = 2.30e4,        // DC gain from FB to the pass gate
    parameter real OFAN_GAIN = 2.15e4,
    parameter real OFAP_CROSSOVER = 1.79e3,   // loop crossover, Hz
    parameter real OFAN_CROSSOVER = 1.80e3,
    parameter real OFAP_DROP = 4.53,          // share of the current lost as BYP opens, per volt of Vx
    parameter real OFAN_DROP = 3.36,
    parameter real OFAP_ONSET = 3.41e-6,      // time constant of that drop
    parameter real OFAN_ONSET = 1.21e-6,
    parameter real OFAP_LOSS = 4.11e-5,       // charge lost per half over I, per volt of Vx (s/V)
    parameter real OFAN_LOSS = 2.30e-5,
    parameter real OFAP_TAIL = 7.95e-5,       // time constant of the overshoot's decay
    parameter real OFAN_TAIL = 4.19e-5,

    // LEAKAGE, I(Rref) - I(Rx) at each STROBE
    parameter real LEAK_HIGH = 1.57e-12,
    parameter real LEAK_HIGH_SLOPE = 15.4e-12,  // per volt of Vx
    parameter real LEAK_LOW = -2.28e-12,
    parameter real LEAK_LOW_SLOPE = 68.7e-12,
    parameter real LOOP_CAP_HIGH = 1.90e-12,  // loop nodes that ramp with C1 or C2
    parameter real LOOP_CAP_LOW = 19.6e-12,
    parameter real C_ISO = 1e-6,              // C1 and C2

    // INSTRUMENTATION AMPLIFIER
    parameter real IA_CIN = 4.00e-12,
    parameter real IA_CFB = 1.00e-12,
    parameter real IA_CPAR = 1.80e-12,        // summing-node capacitance besides Cin and Cfb
    parameter real IA_AOL = 1.77e5,           // open-loop gain, outputs at VCM
    parameter real IA_AOL_SWING = 1.42e5,     // open-loop gain, outputs 0.4 V apart
    parameter real IA_TAU = 105.8e-6,         // closed-loop settling time constant
    parameter real IA_OFFSET = -5.8e-9,       // input-referred, cancels within a chop period
    parameter real IA_REF_OFFSET = -12.2e-6,  // input-referred, by pair and half
    parameter real IA_REFX_OFFSET = -7.79e-6,
    parameter real IA_SNS_SQUARE_HIGH = 1.33e-3,  // sensor pair's offset over Vx squared, 1/V
    parameter real IA_SNS_SQUARE_LOW = -7.90e-3,

    // NOISE
    parameter int NOISE = 0,
    parameter int SEED = 1,
    parameter real EXC_NOISE_RMS = 29.6e-6,   // at the sensor with Rx = Rref, as a sample holds it
    parameter real IA_NOISE_RMS = 4.42e-6     // in one sample, referred to the input
) (
    input logic clk,
    input logic rst_n,
    input logic test,

    output real outp,
    output real outn,

    output logic strobe,
    output logic chop,
    output logic [1:0] phase
);

  // SEQUENCER
  logic byp, cha_e1, cha_e2, chb_e1, chb_e2, k1, k2, k3, k4, ia_rst;
  logic p_sns, p_ref, p_refx, p_tref, p_trefx, p_tsns;
  logic n_sns, n_ref, n_refx, n_tref, n_trefx, n_tsns;
  logic short_in, tst;

  julion_sequencer sequencer (
      .clk, .rst_n, .test,
      .byp, .cha_e1, .cha_e2, .chb_e1, .chb_e2,
      .k1, .k2, .k3, .k4, .ia_rst,
      .p_sns, .p_ref, .p_refx, .p_tref, .p_trefx, .p_tsns,
      .n_sns, .n_ref, .n_refx, .n_tref, .n_trefx, .n_tsns,
      .short_in, .tst, .strobe, .chop, .phase
  );

  // PARAMETER SET
  real rx, rref, vex, vcm, rx_test, rref_test;
  real vrefl, vref_error, ofap_offset, ofan_offset, ofap_gain, ofan_gain;
  real ofap_crossover, ofan_crossover, ofap_drop, ofan_drop, ofap_onset, ofan_onset;
  real ofap_loss, ofan_loss, ofap_tail, ofan_tail;
  real leak_high, leak_high_slope, leak_low, leak_low_slope, loop_cap_high, loop_cap_low, c_iso;
  real ia_cin, ia_cfb, ia_cpar, ia_aol, ia_aol_swing, ia_tau, ia_offset;
  real ia_sns_square_high, ia_sns_square_low, ia_ref_offset, ia_refx_offset;
  real exc_noise_rms, ia_noise_rms;
  int noise_on, seed;
  bit ready = 1'b0;

  // Icarus Verilog 13 compares strings wrongly in a case statement, so this is an if chain.
  function automatic bit set_parameter(string name, real value);
    set_parameter = 1'b1;
    if (name == "RX") rx = value;
    else if (name == "RREF") rref = value;
    else if (name == "VEX") vex = value;
    else if (name == "VCM") vcm = value;
    else if (name == "RX_TEST") rx_test = value;
    else if (name == "RREF_TEST") rref_test = value;
    else if (name == "VREFL") vrefl = value;
    else if (name == "VREF_ERROR") vref_error = value;
    else if (name == "OFAP_OFFSET") ofap_offset = value;
    else if (name == "OFAN_OFFSET") ofan_offset = value;
    else if (name == "OFAP_GAIN") ofap_gain = value;
    else if (name == "OFAN_GAIN") ofan_gain = value;
    else if (name == "OFAP_CROSSOVER") ofap_crossover = value;
    else if (name == "OFAN_CROSSOVER") ofan_crossover = value;
    else if (name == "OFAP_DROP") ofap_drop = value;
    else if (name == "OFAN_DROP") ofan_drop = value;
    else if (name == "OFAP_ONSET") ofap_onset = value;
    else if (name == "OFAN_ONSET") ofan_onset = value;
    else if (name == "OFAP_LOSS") ofap_loss = value;
    else if (name == "OFAN_LOSS") ofan_loss = value;
    else if (name == "OFAP_TAIL") ofap_tail = value;
    else if (name == "OFAN_TAIL") ofan_tail = value;
    else if (name == "LEAK_HIGH") leak_high = value;
    else if (name == "LEAK_HIGH_SLOPE") leak_high_slope = value;
    else if (name == "LEAK_LOW") leak_low = value;
    else if (name == "LEAK_LOW_SLOPE") leak_low_slope = value;
    else if (name == "LOOP_CAP_HIGH") loop_cap_high = value;
    else if (name == "LOOP_CAP_LOW") loop_cap_low = value;
    else if (name == "C_ISO") c_iso = value;
    else if (name == "IA_CIN") ia_cin = value;
    else if (name == "IA_CFB") ia_cfb = value;
    else if (name == "IA_CPAR") ia_cpar = value;
    else if (name == "IA_AOL") ia_aol = value;
    else if (name == "IA_AOL_SWING") ia_aol_swing = value;
    else if (name == "IA_TAU") ia_tau = value;
    else if (name == "IA_OFFSET") ia_offset = value;
    else if (name == "IA_SNS_SQUARE_HIGH") ia_sns_square_high = value;
    else if (name == "IA_SNS_SQUARE_LOW") ia_sns_square_low = value;
    else if (name == "IA_REF_OFFSET") ia_ref_offset = value;
    else if (name == "IA_REFX_OFFSET") ia_refx_offset = value;
    else if (name == "NOISE") noise_on = int'(value);
    else if (name == "SEED") seed = int'(value);
    else if (name == "EXC_NOISE_RMS") exc_noise_rms = value;
    else if (name == "IA_NOISE_RMS") ia_noise_rms = value;
    else set_parameter = 1'b0;
  endfunction

  initial begin
    string path, line, name, rest;
    real value;
    int file, count;

    rx = RX;
    rref = RREF;
    vex = VEX;
    vcm = VCM;
    rx_test = RX_TEST;
    rref_test = RREF_TEST;
    vrefl = VREFL;
    vref_error = VREF_ERROR;
    ofap_offset = OFAP_OFFSET;
    ofan_offset = OFAN_OFFSET;
    ofap_gain = OFAP_GAIN;
    ofan_gain = OFAN_GAIN;
    ofap_crossover = OFAP_CROSSOVER;
    ofan_crossover = OFAN_CROSSOVER;
    ofap_drop = OFAP_DROP;
    ofan_drop = OFAN_DROP;
    ofap_onset = OFAP_ONSET;
    ofan_onset = OFAN_ONSET;
    ofap_loss = OFAP_LOSS;
    ofan_loss = OFAN_LOSS;
    ofap_tail = OFAP_TAIL;
    ofan_tail = OFAN_TAIL;
    leak_high = LEAK_HIGH;
    leak_high_slope = LEAK_HIGH_SLOPE;
    leak_low = LEAK_LOW;
    leak_low_slope = LEAK_LOW_SLOPE;
    loop_cap_high = LOOP_CAP_HIGH;
    loop_cap_low = LOOP_CAP_LOW;
    c_iso = C_ISO;
    ia_cin = IA_CIN;
    ia_cfb = IA_CFB;
    ia_cpar = IA_CPAR;
    ia_aol = IA_AOL;
    ia_aol_swing = IA_AOL_SWING;
    ia_tau = IA_TAU;
    ia_offset = IA_OFFSET;
    ia_sns_square_high = IA_SNS_SQUARE_HIGH;
    ia_sns_square_low = IA_SNS_SQUARE_LOW;
    ia_ref_offset = IA_REF_OFFSET;
    ia_refx_offset = IA_REFX_OFFSET;
    noise_on = NOISE;
    seed = SEED;
    exc_noise_rms = EXC_NOISE_RMS;
    ia_noise_rms = IA_NOISE_RMS;

    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
      while (!$feof(file)) begin
        line = "";
        if ($fgets(line, file) == 0) continue;
        name = "";
        count = $sscanf(line, "%s", name);
        if (count < 1 || name.len() == 0 || name.substr(0, 0) == "#") continue;
        count = $sscanf(line, "%s = %f%s", name, value, rest);
        if (count != 2) $fatal(1, "model: garbled line in %s: %s", path, line);
        if (!set_parameter(name, value)) $fatal(1, "model: unknown parameter %s in %s", name, path);
      end
      $fclose(file);
    end
    ready = 1'b1;
  end

  // LOOP
  // Both OFAs hold their Rref pin at their reference plus offset, and the pass gate
  // that the sensor step unloads costs Vx / A of the voltage across Rref.
  real rx_now, rref_now, i_half, step, leak, noise_scale, v_ia_noise, t_drive;
  real drop, onset, crossover_w, tail, tail_share;
  int direction;  // +1 CHOP high, -1 CHOP low, 0 sensor idle
  logic driving;

  function automatic real loop_voltage();
    return vex + vref_error + ofap_offset - ofan_offset;
  endfunction

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) * 1e-6;
  endfunction

  // Share of the half's current missing t seconds after BYP opens. The step of Vx
  // takes `drop` within `onset`, the loop wins it back at its crossover, and the
  // overshoot decays with `tail`. The overshoot's share is set so that the
  // integral equals the start-up loss that the transistors show.
  function automatic real deficit(real t);
    return drop * ((1.0 + tail_share) * $exp(-crossover_w * t) - tail_share * $exp(-t / tail)
                   - $exp(-t / onset));
  endfunction

  // Current through Rref at time t (s); testbenches read it for the drive-start curve.
  function automatic real rref_current(real t);
    if (direction == 0) return loop_voltage() / rref_now;
    return noise_scale * i_half * (1.0 - deficit(t - t_drive));
  endfunction

  assign driving = !byp && ((cha_e1 && cha_e2) || (chb_e1 && chb_e2));

  initial begin
    direction = 0;
    v_ia_noise = 0.0;
    rref_now = RREF;
  end

  always @(driving or ready) begin
    if (driving === 1'b1 && ready) begin
      real gain, loss;

      rx_now = tst ? rx_test : rx;
      rref_now = tst ? rref_test : rref;
      direction = cha_e1 ? 1 : -1;
      gain = direction > 0 ? ofan_gain : ofap_gain;
      i_half = loop_voltage() / (rref_now + rx_now / gain);
      step = i_half * rx_now;

      // Start-up of the half, recovered by the nfet OFA when CHOP is high
      drop = (direction > 0 ? ofan_drop : ofap_drop) * step;
      if (drop > 0.95) drop = 0.95;
      onset = direction > 0 ? ofan_onset : ofap_onset;
      crossover_w = 2.0 * 3.14159265358979 * (direction > 0 ? ofan_crossover : ofap_crossover);
      tail = direction > 0 ? ofan_tail : ofap_tail;
      loss = (direction > 0 ? ofan_loss : ofap_loss) * step;
      tail_share = 0.0;
      if (drop > 0.0 && (1.0 / crossover_w - tail) * (1.0 / crossover_w - tail) > 1e-18)
        tail_share = (loss / drop + onset - 1.0 / crossover_w) / (1.0 / crossover_w - tail);

      // Leakage, and the displacement current of the loop nodes that ramp with C1 or C2
      leak = direction > 0 ? leak_high + leak_high_slope * step + loop_cap_high * i_half / c_iso
                           : leak_low + leak_low_slope * step + loop_cap_low * i_half / c_iso;
      noise_scale = 1.0;
      if (noise_on != 0) begin
        noise_scale = 1.0 + exc_noise_rms / vex * normal();
        v_ia_noise = ia_noise_rms * normal();
      end
      t_drive = $realtime * 1e-9;
    end else begin
      direction = 0;
    end
  end

  // INPUT MUX
  real v_rref1, v_rref2, v_sensep, v_trp, v_trn, v_txp, v_txn, v_inp, v_inn;

  function automatic void update_nodes(real t);
    real i_loop, i_sensor;

    if (direction == 0) begin
      rx_now = tst ? rx_test : rx;
      rref_now = tst ? rref_test : rref;
      i_loop = loop_voltage() / rref_now;
      i_sensor = 0.0;
    end else begin
      i_loop = rref_current(t);
      i_sensor = direction * (i_loop - leak);
    end

    v_rref2 = vrefl + ofan_offset;
    v_rref1 = v_rref2 + i_loop * rref_now;
    v_trp = v_rref1;
    v_trn = tst ? v_rref2 : v_rref1;
    v_sensep = tst ? 0.0 : i_sensor * rx_now;
    v_txp = tst ? i_sensor * rx_now : 0.0;
    v_txn = 0.0;

    v_inn = n_sns ? 0.0 : n_ref ? v_rref2 : n_refx ? v_rref1 :
            n_tref ? v_trn : n_trefx ? v_trp : n_tsns ? v_txn : 0.0;
    v_inp = p_sns ? v_sensep : p_ref ? v_rref1 : p_refx ? v_rref2 :
            p_tref ? v_trp : p_trefx ? v_trn : p_tsns ? v_txp : v_inn;
  endfunction

  // Offset that a pair's switches leave, relative to the shorted inputs. The
  // sensor pair's grows with the square of the sensor voltage.
  function automatic real pair_offset();
    if (p_sns || p_tsns) return (direction >= 0 ? ia_sns_square_high : ia_sns_square_low) * step * step;
    if (p_ref || p_tref) return ia_ref_offset;
    if (p_refx || p_trefx) return ia_refx_offset;
    return 0.0;
  endfunction

  // INSTRUMENTATION AMPLIFIER
  // The reset stores the input difference on Cin. The gain is Cin / Cfb over
  // 1 + 1 / (A beta), with A moving toward its value at a 0.4 V output swing.
  real beta, v_stored, v_out, t_last;

  function automatic real ia_gain(real v_od);
    real swing, aol;
    swing = v_od / 0.4;
    aol = ia_aol + (ia_aol_swing - ia_aol) * swing * swing;
    return ia_cin / ia_cfb / (1.0 + 1.0 / (aol * beta));
  endfunction

  initial begin
    v_out = 0.0;
    v_stored = 0.0;
    t_last = 0.0;
    outp = VCM;
    outn = VCM;
  end

  always @(clk or driving or ia_rst or short_in or p_sns or p_ref or p_refx or p_tref
           or p_trefx or p_tsns or n_sns or n_ref or n_refx or n_tref or n_trefx or n_tsns
           or tst or rst_n or ready) begin
    real t, v_signal, target, gain;

    if (ready) begin
      t = $realtime * 1e-9;
      beta = ia_cfb / (ia_cin + ia_cfb + ia_cpar);
      update_nodes(t);
      v_signal = v_inp - v_inn + pair_offset();
      if (ia_rst !== 1'b0 || rst_n !== 1'b1) begin
        v_stored = v_signal;
        target = 0.0;
      end else begin
        gain = ia_gain(v_out);
        gain = ia_gain(gain * (v_signal - v_stored));
        target = gain * (v_signal - v_stored + ia_offset + v_ia_noise);
      end

      // First-order settling between events
      v_out = target + (v_out - target) * $exp(-(t - t_last) / ia_tau);
      t_last = t;
      outp = vcm + v_out / 2.0;
      outn = vcm - v_out / 2.0;
    end
  end

endmodule
