# Sequencer flow

The sequencer (rtl/julion_sequencer.sv) goes through the stock OpenROAD-flow-scripts in $FLOW_HOME on the sky130hd platform, from Yosys with read_slang to detailed routing and the final database. `sh flow/run_flow.sh` runs the flow in build/flow, times 6_final.odb with OpenROAD's STA at the slow and at the fast corner, one corner in each session, and prints the figures of the bench `flow`. The flow's own output goes to build/flow/flow.log and the STA reports to build/flow/sta_slow.log and sta_fast.log. A whole run takes about 1.6 minutes on 2 cores.

| File | Contents |
|---|---|
| flow/config.mk | the flow's design configuration |
| flow/constraint.sdc | clock, drivers, loads, derate and port budgets |
| flow/post_cts.tcl | timing repair once the clock tree is built |
| flow/sta_corner.tcl | STA of one corner on the final database and its SPEF |
| flow/flow_report.py | reads the STA reports and the router's report, prints the figures (tests in tests/test_flow_report.py) |
| flow/plot_layout.tcl | doc/sequencer_layout.png from the final database |

The flow runs with `make -f $FLOW_HOME/Makefile` from build/flow (WORK_HOME=.), so nothing of $FLOW_HOME is copied and every file that it writes stays in build/flow.

## Settings

- Corners: CORNERS = slow fast, with SLOW_LIB_FILES sky130_fd_sc_hd__ss_100C_1v60 and FAST_LIB_FILES sky130_fd_sc_hd__ff_n40C_1v95 from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib. Synthesis maps with the platform's typical library.
- Synthesis: SYNTH_HDL_FRONTEND = slang, ABC_AREA = 1.
- Floorplan: CORE_UTILIZATION = 40 and PLACE_DENSITY = 0.60, which give a die of 73.7 um by 73.7 um.
- Timing repair: SKIP_CTS_REPAIR_TIMING = 1. POST_CTS_TCL sets clock_tree_built, reads the SDC again, repairs with HOLD_SLACK_MARGIN and SETUP_SLACK_MARGIN of 0.1 ns and legalises.
- The STA reads the SPEF that the flow's final stage extracts with the platform's OpenRCX rules.

## Constraints

| Item | Constraint |
|---|---|
| clk | 30517.578 ns (32.768 kHz), uncertainty 0.2 ns for setup and 0.05 ns for hold |
| Drivers | sky130_fd_sc_hd__buf_1 on clk, rst_n and test |
| Output load | 10 fF (one sky130_fd_sc_hd buffer and its wire) |
| rst_n | input delay 0.1 ns (min) and 6103.5 ns (max, 20% of the period) |
| Outputs | output delay 0 ns (min) and 6103.5 ns (max) |
| test | input delay 0 ns, at most 10 ns to the synchroniser, no hold check |
| Derate | 0.95 early and 1.05 late on cells and nets, at both corners |

The port budgets count from the mean clock arrival at the registers (at_mean_arrival from /opt/signoff/sdc.tcl), so they follow the clock tree once it is built. RST_N is asserted at any time but released on the clock by the digital part, so its recovery and removal are timed like a data input. TEST is asynchronous and goes through a two-register synchroniser, so only the wire to the first register is bounded.

## Results

From `signoff sim signoff/julion.toml flow --corner tt_1v80_27C`:

| Figure | Value | Worst path |
|---|---|---|
| setup_slack_slow_ns | 9.3755 | test to test_meta, against the 10 ns bound |
| hold_slack_slow_ns | 0.6307 | test_meta to test_sync |
| setup_slack_fast_ns | 9.8051 | test to test_meta, against the 10 ns bound |
| hold_slack_fast_ns | 0.1590 | test_meta to test_sync |
| route_violations | 0 | |

The worst setup slack of a path timed against the clock is about 24411 ns (an output or the recovery of rst_n, against their 20% budgets). Before the repair after the clock tree, 13 endpoints missed hold by up to 0.24 ns, most of them the removal checks at RESET_B. One delay cell on rst_n mended them.

The final netlist, from the flow's cell report:

| Cells | Count | Area (um2) |
|---|---|---|
| Registers | 45 | 1141.1 |
| Multi-input gates | 115 | 769.5 |
| Inverters | 35 | 136.4 |
| Port, fanout and hold buffers | 33 | 315.3 |
| Clock buffers and inverters | 8 | 162.7 |
| Total | 236 | 2525.0 |

With 67 tap cells the design area is 2609 um2, 54% of the 4848 um2 core. The detailed router reached no violation in its fourth iteration.

![Routed sequencer](../sequencer_layout.png)

The plot comes from `QT_QPA_PLATFORM=offscreen openroad -no_init -exit flow/plot_layout.tcl` after a run. The flow's own images are over 700 kB, so the plot hides the supplies, fill and the cells' inner shapes to stay under 200 kB.

## Limits

- Both corners use the platform's one set of OpenRCX rules, at nominal RC. The 5% derate on nets covers part of the spread, and the wires are short (3.5 mm in all).
- The layout gets no DRC with the kit's deck and no LVS here. The route figure counts only the detailed router's own violations, and the flow's `make lvs` is not used.

## Traps

- The stock flow takes the first `-period` of the SDC as picoseconds for ABC, but the SDC is in ns. ABC_CLOCK_PERIOD_IN_PS is set in flow/config.mk.
- A set_max_delay from an input keeps that input's delay, so TEST with the 20% budget of the other ports missed its 10 ns bound by 6095 ns. TEST has an input delay of 0 ns.
- The flow clears SDC_FILE after synthesis, and later steps read the copy that OpenSTA wrote then, without the calls to /opt/signoff/sdc.tcl. The post-CTS script therefore reads flow/constraint.sdc through a variable of its own (JULION_SDC).
