# Simulator tolerance

The IA holds the charge of each sample on floating summing nodes between resets, and ngspice keeps that charge only to its relative tolerance. At the default reltol of 1e-3 the function bench's ratio error therefore carries up to about 0.1% of simulator error (doc/notes/ia.md), while the figures that we judge are a few hundredths of a percent. Each whole-circuit bench runs at the loosest tolerance whose figure agrees within 0.005 percentage point with a run ten times tighter.

## Convergence run

`make tolerance` runs benches/tolerance.py. It copies benches/function.sp once for each tolerance, with vntol and abstol scaled with reltol (`--tolerances` picks some), adds the copies as benches to a copy of signoff/julion.toml in build/tol, and runs each through `signoff sim` at ss_1v62_0C with Rx = 10 kohm, two at a time. The netlist is the extracted excitation core with the schematics of the other cells. CPU time is that of the ngspice process, on a machine shared with other simulations.

| Options | ratio_error_pct | CPU minutes |
|---|---|---|
| reltol=1e-3 vntol=1e-6 abstol=1e-12 (default) | 0.0771 | 10.6 |
| reltol=1e-4 vntol=1e-7 abstol=1e-13 | 0.0053 | 19.8 |
| reltol=1e-5 vntol=1e-8 abstol=1e-14 | 0.0065 | 34.5 |

The run at 1e-4 agrees with the run ten times tighter within 0.0012 percentage point, while the default is 0.071 point off. Two more runs failed:
- reltol=1e-6 with vntol=1e-9 and abstol=1e-15 stopped at 1.82 ms with "timestep too small" on a dac_bridge output of the sequencer, whose 150 ps edges could not meet those tolerances. tolerance.py keeps vntol and abstol at the 1e-5 values for reltol=1e-6.
- The first run at reltol=1e-5 reached signoff's 30-minute limit under load, so the copies now carry `minutes = 180`.

## Choice per bench

The study points at reltol = 1e-4 for the benches that read a ratio error (function, startup, testmode and the model's copy of the function deck). On the present circuit that tolerance does not fit CI. In a clean-clone CI run with the new IA, each of the eight function runs that started first had used over 20 CPU minutes and was still running when the run was stopped, 21 minutes in, against about 12 minutes for a whole function run at the default tolerance. With ten function runs, three startup runs, twelve testmode runs and two model runs at that cost, CI would exceed its 120 minutes on 8 cores. Every whole-circuit bench therefore runs at ngspice's default tolerance.

This leaves the simulator's error in the ratio errors: at ss_1v62_0C and Rx = 10 kohm the default tolerance read 0.0771% where reltol = 1e-5 read 0.0065% in the study above, so a ratio error at the default tolerance can be about 0.07 percentage point off. The binding row (0.25%) holds with that error added, while the stretch row (0.05%) cannot be judged from these runs. Repair U of the design review is therefore not done; a cheaper whole-circuit run is needed first (for example a shorter transient per phase).

| Bench | Options | Reason |
|---|---|---|
| function, startup, testmode, model | default | reltol = 1e-4 does not fit CI's time (above) |
| imbalance | default | the figure is charge through Rx, integrated from a branch current, with no floating node in its path; not rerun at a tighter tolerance |
| ofa_loop, ofa_loop_bias, ia_loop, noise, excitation_noise, reading_noise | their own | small-signal and operating-point benches, not transients |

## CPU budget

The CPU lines of `.ci/run` give the measured figure after each CI run. The table is an estimate for this machine under load, from the runs above and in doc/notes/imbalance.md, with each run of function, startup and testmode taken at the 19.8 minutes of the slowest measured one, scaled by its length. A whole `signoff run signoff/julion.toml` with these options was not run.

| Bench | Runs | CPU minutes |
|---|---|---|
| imbalance | 10 | 340 (34.4 each, measured without mismatch) |
| testmode | 13 | 300 |
| function | 12 | 240 at most |
| model, and its planted fault | 2 + 2 | 120 |
| startup | 3 | 60 |
| ofa_loop, ofa_loop_bias, ia_loop, noise, excitation_noise, sequencer, flow, other faults | 30 or so | 15 |
| Sum | | about 1070 |

That is five times the 200 CPU minutes that CI aims at and more than two hours on 8 cores, so the budget does not hold on this machine, at the default tolerance either (about 700 minutes). The imbalance and testmode benches take over half of it. What would shorten them without dropping a row, corner or sample:
- imbalance: a top level without the IA's amplifier failed by 0.0145 point (doc/notes/imbalance.md). Keeping the IA's input stage and reset switches with a fixed tail current is the next candidate, which must pass the same comparison.
- testmode: its row allows 0.0025 on a ratio of 0.5, so a convergence run of testmode itself may show the default tolerance close enough, which would halve its 300 minutes.
- model: its transistor run repeats function at Rx = 10 and 100 kohm at tt_1v80_27C. Benches share no results, so this stays unless the model bench drops its own function run in favour of a cheaper comparison.
