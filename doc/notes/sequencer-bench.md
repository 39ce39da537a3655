# Sequencer bench and reset test

The sequencer is checked by two Icarus Verilog testbenches around the real-number model, which instantiates rtl/julion_sequencer.sv. benches/sequencer/run.sh compiles and runs both, and the bench `sequencer` in signoff/julion.toml prints their figures `failures` and `unknown_outputs`.

## Self-checking bench

benches/sequencer/julion_sequencer_tb.sv counts clock cycles itself from the reset release, builds the expected switch states from the cycle table of the sequence, and counts every failed check once per half. A run covers three whole measurements in normal mode, TEST raised and then dropped at each of the 128 cycles of a chop period (each change held until its 12 muted halves and one half with a STROBE have passed), an exit and re-entry while still muted, short TEST pulses that the synchroniser filters, and three resets. The clean run checks 4052 halves and 259145 cycles, with 134 entries into test mode and 134 exits.

| Check | Condition |
|---|---|
| loop_path | BYP or a whole chopper pair is closed in every cycle |
| byp_timing, chopper_timing | BYP closed in cycles 0 to 12, the E2 side opening at 0, the E1 side at 1, the new pair closing at 12 |
| chopper_overlap | no CHA switch closed together with a CHB switch |
| k3_before_k1, k4_before_k2 | K1 closes a cycle after K3 and opens a cycle before it, and the same for K2 against K4 |
| clamp_timing | K1 to K4 against the table in normal, entry, test and exit halves |
| release_order | the new pair closes only after K2, K4 and the IA reset are open, and BYP opens only after it |
| mux_after_chopper, mux_timing | the negative mux side changes only while all four chopper switches are open, and takes the new pair at cycle 2 |
| ia_reset_half, ia_reset_timing | the IA reset closes only in cycles 2 to 10 before a CHOP-high half |
| chop_timing, phase_order, phase_dead_time | CHOP toggles at cycle 12; PHASE runs 0, 1, 2 for two chop periods each and changes only in the dead time before a CHOP-high half |
| strobe_timing, strobe_mute | one STROBE at cycle 62 in every half that is not muted, and none in the 12 halves after a mode change |
| test_dead_time, test_entry, test_restart, test_switches | TST changes only in the dead time before a CHOP-high half, the sequence restarts at PHASE 0, and in test mode K1 and K3 are closed, K2 and K4 open and only test pairs are selected |
| model_ports | the model's STROBE, CHOP and PHASE equal the sequencer's |
| reset_state | the reset state, also after an asynchronous reset in the middle of a cycle |

A run that hits its limit of one million cycles, or that has not moved TEST at all 128 positions in both directions, counts as failed.

## Reset test

benches/sequencer/reset_tb.sv holds RST_N low from time 0 with CLK and TEST unknown, and counts every output bit of the sequencer (28) and the model's logic outputs (4) that is X or Z: once before any clock edge, after 8 cycles in reset and in each of 200 cycles after the release (202 checks).

## Findings

The bench found no fault in the RTL. Some behaviour is fixed by the RTL where the sequence table says nothing, and the bench expects it as follows.

- TEST passes a two-stage synchroniser. A change in cycles 0 to 125 of a chop period acts before the next CHOP-high half, and one in cycles 126 or 127 a chop period later.
- The first entry into test mode after reset is not muted. It takes place before the second CHOP-high half after the release, so the first chop period runs in normal mode at PHASE 0 even with TEST held high.
- PHASE and TST change at cycle 0 of the dead time.
- An asynchronous reset in a drive half closes K1 and K3 at the instant the chopper opens, so their order is not defined then.

The planted fault tests/faults/mux_before_chopper_open.patch moves the negative mux side to cycle 1, the edge on which the E1 side of the chopper opens. The bench reports 3234 failures with it (mux_after_chopper and mux_timing, 1617 halves each).
