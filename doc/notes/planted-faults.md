# Planted faults

Five [[fault]] entries in signoff/julion.toml each apply a patch from tests/faults/ to a copy of the project, and the sign-off reruns one row on that copy at every corner that the row names. Each patch is a slip that a designer could make, and each row was chosen for a short bench.

| Fault | Patch | Row that catches it | Figure under the fault (CI) |
|---|---|---|---|
| The four MOS output capacitors of the IA a digit short (W = 64 um instead of 640 um) | cells/ia.sch | ia_bandwidth | 10.1 kHz to 12.0 kHz against at most 2 kHz (signoff sim on a patched copy, not yet in CI) |
| CM2 of both OFAs tied to the pass device's source instead of its drain | layout/excitation_core.tcl | core_phase_margin of signoff/excitation_core.toml (before: ofa_pfet_phase_margin of signoff/julion.toml) | 0 deg (the step response never settles) |
| The test pair's TST line driven by an inverter instead of a buffer | spice/julion_fe.spice | model_agreement | 64.3 pp at Rx = 10 kohm, 30.6 pp at 100 kohm |
| The IA mux's swapped reference switches (MPRX, MNRX) wired like the plain reference pair | cells/ia_mux.sch | function_typical | 712488% (development run, `signoff sim` of function at tt_1v80_27C, Rx = 50 kohm, on a patched copy) |
| The negative side of the IA mux changing pair at cycle 1 instead of 2 | rtl/julion_sequencer.sv | sequencer_bench | 3234 failed checks |

The third fault moves the model bench's figure. The top level connects the test pair in normal operation, which the transistor-level function bench sees (64% ratio error at Rx = 10 kohm) and the model, whose block benches wire the blocks themselves, does not. That fault shows only that the model does not see the top level, which ratio_error catches as well.

The fourth fault sits in a cell that the model's block benches use. Without the swap the CHOP-low half of the reference phase reads +Vref, so Vref - Voff falls to about zero and the ratio error explodes. The model's IA bench reads the same mux: its ia_tran deck from a model run at tt_1v80_27C and Rx = 100 kohm, rerun once on the patched mux, gives IA_REFX_OFFSET = +199511 uV (about twice Vref) against -1.2 uV, so the fault moves a figure of the model. The model bench's agreement row was not run under the fault. The row that catches it is function_typical, one function run at tt_1v80_27C.

## Failures met on the way

- **Probes of inner nets under a layout fault.** The first run of the layout fault gave no value at all instead of a caught row. benches/core_loop.sp read the OTA tails (xcore.xofap.tail), and a patched layout no longer matches its schematic, so its extracted nets keep geometric names and the probe was undefined, which voids the run. The tail-headroom lines moved into benches/ofa_loop_headroom.spice, which only the bias-cell board (benches/ofa_loop.sp) includes. The margins of core_loop.sp are read at its ports alone and did not change.
- **A slip that the core does not feel.** Swapping the plates of CM1 in the layout script was tried first. On the present core it moved the worst margins by less than 0.1 deg (75.24 deg and 72.24 deg against 75.17 deg and 72.19 deg, ofa_loop at every corner, extracted), so it could not serve as a fault. The 22 to 25 deg that doc/notes/ofa.md records for the bottom plate belong to the first drawn core (CM1 30 pF, RZ 770 kohm).
- **A layout fault cannot feed the merged netlist.** signoff/julion.toml simulates the core from Magic's extraction with its parallel fingers merged, which `make layout` builds from `signoff extract`. That command first matches the layout with the schematic, so on the patched layout it stops, and the fault's build failed in the first CI run with the merged netlist (no catch). The fault now belongs to signoff/excitation_core.toml, which simulates signoff's own extraction, is caught there by core_phase_margin, and rebuilds only the GDS (`make build/layout/excitation_core.gds`).
