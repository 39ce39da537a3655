# Simulator tolerance

The IA holds the charge of each sample on floating summing nodes between resets, and ngspice keeps that charge only as well as its Newton iterations converge. Each whole-circuit bench should run at the loosest tolerance whose figure agrees within 0.005 percentage point with a run ten times tighter. On the present circuit that is not met for the ratio error at any tolerance that CI can afford, so every whole-circuit bench runs at ngspice's default tolerance and the ratio errors carry a simulator error that is stated below.

## Convergence runs

`make tolerance` runs benches/tolerance.py. It copies a bench's deck once for each tolerance, with vntol and abstol scaled with reltol (`--tolerances` picks some), adds the copies as benches to a copy of signoff/julion.toml in build/tol, and runs each through `signoff sim` at one corner. The netlist is the extracted excitation core with its parallel fingers merged (doc/notes/simulation-cost.md) and the schematics of the other cells; the decks solve with KLU. CPU time is that of the ngspice process, with three to six runs at once on this 8-core machine. No mismatch.

### function, ss_1v62_0C, Rx = 10 kohm

| Options | ratio_error_pct | CPU minutes |
|---|---|---|
| reltol=1e-3 vntol=1e-6 abstol=1e-12 (default), KLU | 0.16599 | 3.7 |
| reltol=1e-4 vntol=1e-7 abstol=1e-13, KLU | 0.15027 | 6.3 |
| reltol=1e-5 vntol=1e-8 abstol=1e-14, KLU | stopped at 7.89 ms: timestep too small on vrx#branch | 4.6 |
| reltol=1e-5 vntol=1e-8 abstol=1e-14, ngspice's own solver | 0.0017546 | 16.5 |
| reltol=1e-5 vntol=1e-7 abstol=1e-13, ngspice's own solver | 0.0066417 | 15.5 |

The two runs at 1e-5 agree within 0.0049 percentage point; the default is 0.16 point and 1e-4 0.14 point away from them. Before the IA's output capacitance was added the same study put 1e-4 within 0.0012 point of 1e-5 (0.0053% against 0.0065%, default 0.0771%), so the present IA made the ratio error far more sensitive to the tolerance.

Where the difference arises (9.7 ms copies of the deck at the same corner, reltol 1e-4 against 1e-5 with vntol 1e-7 and abstol 1e-13, OUTP - OUTN and both summing nodes written out): the runs agree within 0.1 uV at the output until the reference phase starts at about 7.7 ms. While the output steps by 0.4 V, the summing nodes differ by up to 32 uV, and after the step the run at 1e-4 settles 630 uV higher (0.16% of 0.4 V), with its summing nodes back on those of the tight run in the differential mode and 61 uV apart in the common mode. The charge on the summing nodes therefore changed during the step by about 0.6 fC (630 uV on the 1 pF feedback capacitor). That is of the size of what ngspice's voltage test can let through on a node at 0.87 V with about 5.6 pF on it (reltol x 0.87 V x 5.6 pF is 0.5 fC at 1e-4); this explanation was not checked further. The sensor phase's samples differ by about 6 uV on 40 mV between the two tolerances, so the ratio error is nearly all from the reference phase's sample. KLU is not the cause: the same 9.7 ms copy at 1e-4 gave 0.399625 V in the first reference sample with either solver, against 0.398995 V at 1e-5.

### testmode, tt_1v80_27C

| Options | ratio | CPU minutes |
|---|---|---|
| reltol=1e-3 vntol=1e-6 abstol=1e-12 (default), KLU | 0.49989594 | 4.5 |
| reltol=1e-4 vntol=1e-7 abstol=1e-13, KLU | 0.49990166 | 8.0 |

The default is within 0.0011 percentage point of the run ten times tighter.

### imbalance, tt_1v80_27C

| Options | charge_imbalance_pct | CPU minutes |
|---|---|---|
| reltol=1e-3 vntol=1e-6 abstol=1e-12 (default), KLU | 0.057763 | 12.3 |
| reltol=1e-4 vntol=1e-7 abstol=1e-13, KLU | 0.057373 | 21.9 |

## Choice per bench

| Bench | Options | Reason |
|---|---|---|
| function, startup, model (its function runs) | default | The ratio error needs reltol = 1e-5 (above), which costs about 4.4 times the default run (15.5 to 16.5 CPU minutes against 3.5 in CI); the 12 function, 3 startup and 4 model runs and the planted fault's function run at that cost would take about 310 CPU minutes, about 240 more than now, which would more than double CI's 241. Not done. |
| testmode | default | Within 0.0011 point of reltol = 1e-4 (above). |
| imbalance | default | Within 0.0004 point of reltol = 1e-4 (above): the figure is charge through Rx, integrated from a branch current, with no floating node in its path. |
| ofa_loop, ofa_loop_bias, ia_loop, noise, excitation_noise, reading_noise | their own | small-signal and operating-point benches, not transients |

So the ratio errors that function, startup and the model bench print carry up to about 0.16 percentage point of simulator error at ss_1v62_0C (Rx = 10 kohm, the run above), which reads as a larger error: the runs at 1e-5 read 0.002% to 0.007% where CI's run reads 0.166%. The binding row (0.25%) holds with that error, and the stretch row (0.05%) cannot be judged from CI's runs. Repair U of the design review is not done. A cheaper route was tried and does not work: a transient stopped with `stop when` and resumed after `option reltol=1e-5` keeps its first tolerance. Stopped at 0.1 ms and resumed at 1e-5, the 9.7 ms copy above read 0.399686 V in the first reference sample (the default run reads 0.399741 V, the run at 1e-5 from the start 0.398995 V) and took 1.8 minutes against 5.9, so the new tolerance was not used. ngspice also sets trtol to 1 for a circuit with XSPICE devices (its log says so), so trtol cannot loosen the time step's control either.
