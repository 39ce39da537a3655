"""ngspice decks of the model's block benches and of the whole-circuit comparison."""

import re

CLOCK_PERIOD = 1 / 32768
CLOCK_DELAY = 1e-6
RELEASE = 60e-6
HALF_CYCLES = 64
DRIVE_CYCLE = 13
# After a release at 60 us the first rising edge is at cycle 10 of the dead time
# before the first CHOP-high half, and the half's cycle c begins at edge c - 8.
FIRST_EDGE_CYCLE = 10
FIRST_EDGE = 2
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2",
             "sky130_fd_sc_hd__dlygate4sd1_1", "sky130_fd_sc_hd__inv_1"]

SEQUENCER_OUTPUTS = [
    "byp", "cha_e1", "cha_e2", "chb_e1", "chb_e2", "k1", "k2", "k3", "k4", "ia_rst",
    "p_sns", "p_ref", "p_refx", "p_tref", "p_trefx", "p_tsns",
    "n_sns", "n_ref", "n_refx", "n_tref", "n_trefx", "n_tsns", "short", "tst",
    "strobe", "chop", "phase1", "phase0"]


def kit_cells(text):
    """The subcircuits of the standard cells that the sequencer's drivers use."""
    blocks = []
    for name in KIT_CELLS:
        match = re.search(rf"^\.subckt {name} .*?^\.ends\b.*?$", text, re.M | re.S | re.I)
        if not match:
            raise ValueError(f"{name} not found in the kit's netlist")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def edge_time(half, cycle):
    """Rising clock edge that starts a cycle of a half, counted from release."""
    edge = FIRST_EDGE + half * HALF_CYCLES + cycle - FIRST_EDGE_CYCLE
    return CLOCK_DELAY + 2.5e-9 + edge * CLOCK_PERIOD


def sensor_pwl(amplitudes, halves, ramp=2e-6):
    """Sensor voltage of a chopped drive: +Vx in CHOP-high halves, -Vx in the others."""
    points = [(0.0, 0.0)]
    for half in range(halves):
        value = amplitudes[half % 2] * (1 if half % 2 == 0 else -1)
        start = edge_time(half, DRIVE_CYCLE)
        stop = edge_time(half + 1, 0)
        points += [(start, 0.0), (start + ramp, value), (stop, value), (stop + ramp, 0.0)]
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def header(title, paths):
    return (f"{title}\n.include {paths['header']}\n.include {paths['netlist']}\n"
            ".option num_threads=1\n")


BOARD = """
* SUPPLY AND REFERENCES
vsup sup 0 {vdd}
rsup sup vdd 0.5
cdec vdd 0 100n
vvex vexs 0 dc 0.1 ac 0
rvex vexs vex 10k
vbsup bsup 0 3.3
iib bsup ibias 500n
rib bsup ibias 100meg
cp_vex vex 0 5p
cp_ibias ibias 0 5p
"""

CLOCK = f"""
* CLOCK, RESET, TEST
vclk clks 0 pulse(0 {{vdd}} {CLOCK_DELAY} 5n 5n {{0.5/32768-5n}} {{1/32768}})
rclk clks clk 50
vrst rsts 0 pwl(0 0 {RELEASE} 0 {RELEASE + 100e-9:.9g} {{vdd}})
rrst rsts rst_n 1k
vtest tests 0 0
rtest tests test 1k
"""

LOOP_BOARD = """
* REFERENCE RESISTOR, SENSOR AND CAPACITORS
vrref rref1 rref_a 0
rref rref_a rref2 {rref}
c3 bp bn 220n
c1 e1 x 1u
c2 e2 0 1u
vrx x rx_a 0
rx rx_a 0 {rx}
rsp x sensep 10
rsn 0 sensen 10
cp_rref1 rref1 0 5p
cp_rref2 rref2 0 5p
cp_bp bp 0 5p
cp_bn bn 0 5p
cp_e1 e1 0 5p
cp_e2 e2 0 5p
cp_sensep sensep 0 5p
cp_sensen sensen 0 5p
cl_outp outp 0 5p
cl_outn outn 0 5p
"""

BLOCKS = """
* FRONT END BLOCKS
xbias vdd 0 ibias vex vrefh vrefl vcm ib_ofap ib_ofan ib_ia bias
xtest 0 rref1 rref2 e1 e2 trp trn txp txn tst test_pair
xmux 0 inp inn sensep sensen rref1 rref2 trp trn txp txn
+ p_sns p_ref p_refx p_tref p_trefx p_tsns n_sns n_ref n_refx n_tref n_trefx n_tsns short ia_mux
xia vdd 0 ib_ia vcm inp inn outp outn ia_rst ia
cw_inp inp 0 30f
cw_inn inn 0 30f
cw_vcm vcm 0 20f
"""

CORE = """xcore vdd 0 ib_ofap ib_ofan vrefh vrefl rref1 rref2 bp bn rref1 rref2 e1 e2
+ k1_n k2 k3 k4 cha_e1 cha_e2 chb_e1 chb_e2 byp excitation_core
"""


# The loop deck breaks each OFA's loop at its sense pin for the crossover.
CORE_PROBED = """xcore vdd 0 ib_ofap ib_ofan vrefh vrefl fbp fbn bp bn rref1 rref2 e1 e2
+ k1_n k2 k3 k4 cha_e1 cha_e2 chb_e1 chb_e2 byp excitation_core
vprobep fbp rref1 dc 0 ac 0
vproben fbn rref2 dc 0 ac 0
"""


CORE_CONTROLS = ["k1_n", "k2", "k3", "k4", "cha_e1", "cha_e2", "chb_e1", "chb_e2", "byp"]
MUX_CONTROLS = ["ia_rst", "p_sns", "p_ref", "p_refx", "p_tref", "p_trefx", "p_tsns",
                "n_sns", "n_ref", "n_refx", "n_tref", "n_trefx", "n_tsns", "short", "tst"]


def static_controls(high, names):
    """Switch controls held at logic levels through 10 kohm each."""
    lines = ["* SWITCH CONTROLS"]
    for name in names:
        lines.append(f"v{name}_level {name}_s 0 {{vdd}}" if name in high else f"v{name}_level {name}_s 0 0")
        lines.append(f"r{name}_drive {name}_s {name} 10k")
    return "\n".join(lines) + "\n"


def sequencer(vvp, driven):
    """The RTL in d_cosim. Each control in `driven` reaches its pin through a kit
    cell, or through a source resistor where the cell is None."""
    digital = " ".join(f"d_{name}" for name in SEQUENCER_OUTPUTS)
    lines = [
        "* SEQUENCER",
        f'.model seq_rtl d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        ".model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})",
        ".model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=150p t_fall=150p)",
        "xbclk clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__buf_1",
        "xbrst rst_n 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_1",
        "xbtst test 0 0 vdd vdd test_b sky130_fd_sc_hd__buf_1",
        "ain [clk_b rst_b test_b] [d_clk d_rst_n d_test] seq_in",
        f"aseq [d_clk d_rst_n d_test] [{digital}] seq_rtl",
    ]
    names = [name for name in SEQUENCER_OUTPUTS if name in driven]
    lines.append(f"aout [{' '.join('d_' + name for name in names)}] "
                 f"[{' '.join('q_' + name for name in names)}] seq_out")
    for name in names:
        cell, pin = driven[name]
        if cell is None:
            lines.append(f"rd_{name} q_{name} {pin} 1k")
        else:
            lines.append(f"xd_{name} q_{name} 0 0 vdd vdd {pin} {cell}")
        if name in PIN_DRIVERS:
            lines.append(f"cl_{name} {pin} 0 2p")
        else:
            lines.append(f"cw_{name} {pin} 0 15f")
    return "\n".join(lines) + "\n"


CORE_DRIVERS = {
    "byp": ("sky130_fd_sc_hd__dlygate4sd1_1", "byp"),
    "cha_e1": ("sky130_fd_sc_hd__buf_1", "cha_e1"),
    "cha_e2": ("sky130_fd_sc_hd__buf_1", "cha_e2"),
    "chb_e1": ("sky130_fd_sc_hd__buf_1", "chb_e1"),
    "chb_e2": ("sky130_fd_sc_hd__buf_1", "chb_e2"),
    "k1": ("sky130_fd_sc_hd__inv_1", "k1_n"),
    "k2": ("sky130_fd_sc_hd__buf_1", "k2"),
    "k3": ("sky130_fd_sc_hd__buf_1", "k3"),
    "k4": ("sky130_fd_sc_hd__buf_1", "k4"),
    "tst": ("sky130_fd_sc_hd__buf_1", "tst"),
}
# The IA bench drives its switches through 1 kohm from the bridge, which halves
# its run time against the kit's buffers.
MUX_DRIVERS = {name: (None, name) for name in [
    "ia_rst", "p_sns", "p_ref", "p_refx", "p_tref", "p_trefx", "p_tsns",
    "n_sns", "n_ref", "n_refx", "n_tref", "n_trefx", "n_tsns", "short", "tst"]}
PIN_DRIVERS = {name: (None, name) for name in ["strobe", "chop", "phase1", "phase0"]}


# LOOP AT DC
def loop_deck(paths, rx_values, rref, vdd, rx_run=None):
    """Operating points of the whole loop in the dead time and in both halves,
    the loop gain of the OFA that recovers each half, and .noise of the closed
    loop with Rx = Rref."""
    states = {
        "idle": {"byp", "k3"},
        "high": {"cha_e1", "cha_e2"},
        "low": {"chb_e1", "chb_e2"},
    }
    common = {"k1_n", "ia_rst", "p_sns", "n_sns"}
    all_levels = ["byp", "k3", "cha_e1", "cha_e2", "chb_e1", "chb_e2"]
    text = header("Julion model parameters: loop current, OFA offsets and leakage at DC", paths)
    text += ".option reltol=1e-6 vntol=1e-9 abstol=1e-15\n"
    text += BOARD + BLOCKS + CORE_PROBED
    text += LOOP_BOARD.replace("{rref}", f"{rref:g}").replace("{rx}", f"{rx_values[0]:g}")
    text += static_controls(common, CORE_CONTROLS + MUX_CONTROLS)
    text += """
* CHARGE STATE AT A STROBE
* C3 holds the supply and C1, C2 hold nothing; the chokes carry that into the
* operating point and are open above 100 Hz.
vhold3 bp hold3 {vdd}
lhold3 hold3 bn 1k
lhold1 e1 x 1k
lhold2 e2 0 1k

.control
set num_threads=1
"""
    for rx in rx_values:
        text += f"alter rx = {rx:g}\n"
        for state, high in states.items():
            for name in all_levels:
                level = f"{vdd:g}" if name in high else "0"
                text += f"alter v{name}_level dc = {level}\n"
            direction = {"idle": "0", "high": "1", "low": "-1"}[state]
            text += f"""op
let leak_pa = 1e12 * (i(vrref) - {direction} * i(vrx))
let vrref_uv = 1e6 * (v(rref1) - v(rref2) - v(vex))
let ofap_uv = 1e6 * (v(rref1) - v(vrefh))
let ofan_uv = 1e6 * (v(rref2) - v(vrefl))
let vref_uv = 1e6 * (v(vrefh) - v(vrefl) - v(vex))
let vrefl_mv = 1e3 * v(vrefl)
let iref_na = 1e9 * i(vrref)
let vx_mv = 1e3 * v(x)
echo "loop {rx:g} {state} $&vrref_uv $&ofap_uv $&ofan_uv $&vref_uv $&vrefl_mv $&leak_pa $&iref_na $&vx_mv"
destroy all
"""
    # The nfet OFA recovers a CHOP-high half and the pfet OFA a CHOP-low half.
    text += f"alter rx = {rx_run if rx_run is not None else rx_values[-1]:g}\n"
    for state, probe, node, sense in (("high", "vproben", "rref2", "fbn"), ("low", "vprobep", "rref1", "fbp")):
        for name in all_levels:
            level = f"{vdd:g}" if name in states[state] else "0"
            text += f"alter v{name}_level dc = {level}\n"
        text += f"""alter @{probe}[acmag] = 1
ac dec 40 10 1meg
let loop_db = db(-v({node}) / v({sense}))
echo "loop_gain {state} written"
wrdata loop_gain_{state}.txt loop_db
alter @{probe}[acmag] = 0
destroy all
"""
    text += f"""
* EXCITATION NOISE, CHOP HIGH, Rx = Rref
* The spectrum is written out, so that the IA's closed-loop response can weight it.
alter rx = {rref:g}
alter vbyp_level dc = 0
alter vk3_level dc = 0
alter vcha_e1_level dc = {vdd:g}
alter vcha_e2_level dc = {vdd:g}
alter vchb_e1_level dc = 0
alter vchb_e2_level dc = 0
noise v(x) vvex dec 20 10 1meg
setplot noise1
wrdata excitation_noise_spectrum.txt onoise_spectrum
setplot noise2
let excitation_noise_uv = 1e6 * onoise_total
echo "excitation_noise $&excitation_noise_uv"
echo "loop_done"
.endc
.end
"""
    return text


# START-UP LOSS
def startup_deck(paths, vvp, rref, halves=(3, 4)):
    """Two chop periods of the loop with the sequencer, C3 charged at the start."""
    tstop = edge_time(max(halves) - 1, 63) + 20e-6
    text = header("Julion model parameters: start-up loss of each half", paths)
    text += BOARD + CLOCK + BLOCKS + CORE + LOOP_BOARD.replace("{rref}", f"{rref:g}")
    text += "* Sensor pair selected, IA held in reset\n"
    text += static_controls({"ia_rst", "p_sns", "n_sns"}, [name for name in MUX_CONTROLS if name != "tst"])
    text += sequencer(vvp, {**CORE_DRIVERS, "strobe": PIN_DRIVERS["strobe"]})
    text += f"""
.ic v(bp)={{vdd}} v(bn)=0 v(e1)=0 v(e2)=0 v(x)=0

.control
set num_threads=1
save i(vrx) i(vrref) v(byp) v(strobe)
tran 0.5u {tstop:.9g} 0 1u uic
meas tran vtop max v(strobe)
let vhalf = vtop / 2
"""
    for half in halves:
        sign = 1 if half % 2 == 1 else -1
        name = "high" if sign > 0 else "low"
        text += f"""meas tran t{half} when v(byp)=$&vhalf fall={half}
meas tran s{half} when v(strobe)=$&vhalf fall={half}
meas tran q{half} integ i(vrx) from=$&t{half} to=$&s{half}
meas tran i{half} find i(vrx) at=$&s{half}
meas tran r{half} find i(vrref) at=$&s{half}
let loss_pc = 1e12 * {sign} * (i{half} * (s{half} - t{half}) - q{half})
let iend_na = 1e9 * {sign} * i{half}
let leak_pa = 1e12 * (r{half} - {sign} * i{half})
let drive_us = 1e6 * (s{half} - t{half})
echo "startup {name} $&iend_na $&loss_pc $&leak_pa $&drive_us"
"""
        text += f'echo "startup_open {name} $&t{half}"\n'
    text += f"""linearize i(vrref)
wrdata startup_wave.txt i(vrref)
echo "startup_done"
.endc
.end
"""
    return text


# INSTRUMENTATION AMPLIFIER
IA_INPUTS = """
* INPUTS
* The Rref pins sit at the loop's levels, and the sensor node follows the
* chopped sensor voltage through the board's 10 ohm.
vr1 r1s 0 {v_rref1}
rr1 r1s rref1 1k
vr2 r2s 0 {v_rref2}
rr2 r2s rref2 1k
re1 x e1 10
re2 0 e2 10
rsp x sensep 10
rsn 0 sensen 10
cp_rref1 rref1 0 5p
cp_rref2 rref2 0 5p
cp_sensep sensep 0 5p
cp_sensen sensen 0 5p
cl_outp outp 0 5p
cl_outn outn 0 5p
"""


def ia_tran_deck(paths, vvp, root, levels, amplitudes, tstop=23.25e-3):
    """Three phases of the IA and its mux with the sequencer, as the host reads them."""
    text = header("Julion model parameters: IA offsets of the three phases", paths)
    text += f".param tstop={tstop:.9g}\n.param first_strobe=1\n.param board_probes=0\n"
    text += BOARD + CLOCK + BLOCKS
    text += IA_INPUTS.replace("{v_rref1}", f"{levels[0]:.9g}").replace("{v_rref2}", f"{levels[1]:.9g}")
    text += f"vsensor x 0 pwl({sensor_pwl(amplitudes, 13)})\n"
    text += sequencer(vvp, {**MUX_DRIVERS, **PIN_DRIVERS})
    text += f".include {root}/benches/strobe_samples.spice\n"
    text += '.control\necho "ia_tran_done"\n.endc\n.end\n'
    return text


def ia_ac_deck(paths, levels):
    """Open-loop gain, feedback factor, loop crossover and input-referred noise."""
    text = header("Julion model parameters: IA gain, bandwidth and noise", paths)
    text += ".option reltol=1e-5 vntol=1e-8 abstol=1e-14\n"
    text += ".csparam mim_ca={sw_cap_mim_ca}\n.csparam mim_dw={sw_cap_mim_dw}\n"
    text += BOARD + BLOCKS
    text += IA_INPUTS.replace("{v_rref1}", f"{levels[0]:.9g}").replace("{v_rref2}", f"{levels[1]:.9g}")
    text += "vx x 0 0\n"
    text += """
* SENSOR SOURCE FOR THE GAIN AND NOISE
* Rx = 50 kohm between the source and SENSEP, as in the noise bench
rsns sensep xsrc 50k
vsig xsrc 0 dc 0 ac 1
"""
    text = text.replace("rsp x sensep 10\n", "")
    text += static_controls({"p_sns", "n_sns"}, MUX_CONTROLS)
    text += """
* HELD CHARGE
* The summing nodes, the sense node and the outputs keep the charge of the last reset.
* These branches give them that level at DC only (over 6e9 ohm at 10 Hz).
lhsp xia.sp hsp 1e14
rhsp hsp xia.vcmi 1k
lhsn xia.sn hsn 1e14
rhsn hsn xia.vcmi 1k
lho outp ho 1e14
rho ho hod 1k
vhod hod outn 0
lhc xia.cms hc 1e14
rhc hc hcd 1k
vhcd hcd outp 0
lhc2 xia.cms hc2 1e14
rhc2 hc2 hcd2 1k
vhcd2 hcd2 outn 0

* INJECTION
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0
isp 0 xia.sp dc 0 ac 0
isn 0 xia.sn dc 0 ac 0

.control
set num_threads=1
echo "ia_ac mim_ca $&mim_ca"
echo "ia_ac mim_dw $&mim_dw"

* Gain and feedback factor well below the dominant pole
ac lin 1 1m 1m
let aol = mag((v(outp) - v(outn)) / (v(xia.sp) - v(xia.sn)))
echo "ia_ac aol $&aol"

* The held-charge branches short the summing nodes at 1 mHz, so the
* capacitive feedback factor is taken at 10 Hz.
alter @vsig[acmag] = 0
alter @iop[acmag] = 0.5
alter @ion[acmag] = -0.5
ac lin 1 10 10
let beta = mag((v(xia.sp) - v(xia.sn)) / (v(outp) - v(outn)))
echo "ia_ac beta $&beta"

* Crossover of the differential loop
alter @vsig[acmag] = 1
alter @iop[acmag] = 0
alter @ion[acmag] = 0
ac dec 20 10 100meg
let adm = (v(outp) - v(outn)) / (v(xia.sp) - v(xia.sn))
alter @vsig[acmag] = 0
alter @iop[acmag] = 0.5
alter @ion[acmag] = -0.5
ac dec 20 10 100meg
let tdm_mag = mag(ac3.adm * (v(xia.sp) - v(xia.sn)) / (v(outp) - v(outn)))
meas ac crossover when tdm_mag=1 cross=1
echo "ia_ac crossover $&crossover"

* The integrated plot is the current one after the analysis.
alter @iop[acmag] = 0
alter @ion[acmag] = 0
alter @vsig[acmag] = 1
* The host samples the outputs at an instant, so the noise is taken over the
* whole band; the bench divides it by the closed-loop gain.
noise v(outp,outn) vsig dec 20 10 10meg
let output_noise_uv = 1e6 * onoise_total
echo "ia_ac output_noise_uv $&output_noise_uv"

* Open-loop gain with the outputs held 0.4 V apart
alter @isp[acmag] = 0.5
alter @isn[acmag] = -0.5
alter @vsig[acmag] = 0
alter vhod dc = 0.4
alter vhcd dc = -0.2
alter vhcd2 dc = 0.2
ac lin 1 1m 1m
let aol_pos = mag((v(outp) - v(outn)) / (v(xia.sp) - v(xia.sn)))
echo "ia_ac aol_pos $&aol_pos"
alter vhod dc = -0.4
alter vhcd dc = 0.2
alter vhcd2 dc = -0.2
ac lin 1 1m 1m
let aol_neg = mag((v(outp) - v(outn)) / (v(xia.sp) - v(xia.sn)))
echo "ia_ac aol_neg $&aol_neg"
echo "ia_ac_done"
.endc
.end
"""
    return text


# WHOLE CIRCUIT
def function_deck(paths, root, function_text, top_text, vvp):
    """benches/function.sp on the run's header and netlist: the deck's own cell
    includes give way to them, and the top level is inlined from spice/julion_fe.spice."""
    top = [line for line in top_text.splitlines()
           if not re.match(r"^\.include\s+\S*excitation_core\.spice", line, re.I)]
    top = "\n".join(top).replace("$ROOT/build/rtl/julion_sequencer.vvp", vvp)
    lines = function_text.splitlines()
    body = [f"{lines[0]} (model bench)", f".include {paths['header']}", f".include {paths['netlist']}",
            f".include {paths['kit']}"]
    for line in lines[1:]:
        if re.match(r"^\.include\s+\$PDK_ROOT/", line, re.I):
            continue
        if re.match(r"^\.include\s+\$ROOT/spice/julion_fe\.spice", line, re.I):
            body.append(top)
            continue
        body.append(line.replace("$ROOT", root))
    text = "\n".join(body) + "\n"
    if "$ROOT" in text or vvp not in text:
        raise ValueError("function deck: unresolved $ROOT or sequencer path")
    return text
