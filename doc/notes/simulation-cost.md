# Cost of a whole-circuit transient

A whole-circuit run (function, startup, testmode, imbalance and the model bench's function runs) simulates the front end with the sequencer's RTL in d_cosim. All figures below are from 2 ms development runs of the function deck at tt_1v80_27C, Rx = 10 kohm, taken from a `signoff sim` run folder and rerun with `rusage all` (ngspice 45, one thread each, several runs at once on this 8-core machine, so wall times scatter by about 20%; the counts of iterations and time points do not).

## Where the time goes

The reference run took 5654 accepted time points and 21166 iterations in 2 ms; 70% of the CPU time was the evaluation of the devices (matrix load), 14% the factorisation. About 78% of the time points lie within 76 ns of a clock edge: each corner of the CLK source's pulse is a breakpoint, after which ngspice cuts the step to a tenth of the step before it (or of the time to the next breakpoint) and then doubles it back to the 2 us maximum, about 20 to 33 steps an edge. Between the edges the maximum step of 2 us sets about 15 steps a clock period.

Of the 410 transistors of the front end, the extracted excitation core held 137, because Magic extracts each gate stripe of a multi-finger device as a transistor of its own: the 18-finger input pairs, the 12-finger mirrors and their dummies. A run with the core's schematic (35 transistors) in its place took 37% less device evaluation time.

## Kept

| Change | Iterations in 2 ms | CPU time against the run before it | Figures |
|---|---|---|---|
| Reference (extracted core as Magic writes it) | 21166 | | first STROBE sample 0.387052 uV, leak 3.7928 pA |
| Parallel fingers merged (layout/merge_fingers.py) | 21264 | 31% less (24.2 s against 35.2 s, run side by side) | 0.387097 uV, 3.79163 pA |
| KLU as the linear solver (`.option klu` in the transient decks) | 21265 | 11% less (16.3 s against 18.3 s, side by side) | 0.38706 uV, 3.79273 pA |

The merge turns 133 transistors into 31 instances, each group of one model, gate, bulk, width and length between the same two nets taking m = N (current and charge) and mult = N (the kit's mismatch expressions divide by it, so a group keeps the spread of N independent fingers); the drain and source areas and perimeters of a group are summed and shared out, so its junction capacitance is unchanged. Four dummies with all four terminals on one net are left out. The multiplier sits on instances of the kit's device subcircuits, not on a subcircuit of the project's own; that ngspice applies it shows in the figures, which would move by a factor of the finger count if it were dropped and instead agree with the unmerged netlist to every printed digit in CI (ratio_error 0.193038% at ss_1v62_0C, 31.6 kohm, in both). The parasitic capacitance is copied as Magic extracted it. `make layout` builds the merged netlist from `signoff extract`, and signoff/julion.toml names it as the core's extracted netlist; signoff/excitation_core.toml still signs the core off on Magic's netlist as it is. On both, `signoff sim ... ofa_loop --corner tt_1v80_27C` gave the same margins within 0.01 degree (pfet 74.0552 against 74.06 deg, nfet 71.0456 against 71.0473 deg at Rref = 1 Mohm).

## Tried and not kept

- A clock without corners (a behavioural source, VDD/2 (1 + tanh(sin(2 pi f t) / s)), with 5, 20, 50 and 100 ns edges through the same 50 ohm): 0.6 times the iterations, but at the default tolerance the steps straddled the edges of the pin's buffer, so the RTL saw them up to 1.8 us late (8 ms runs: STROBE and PHASE0 edges 16 ns to 1820 ns after the clock edge with 50 ns edges, against 8.7 to 13 ns with the pulse). A half period 1 us off is 0.05% of a half period's charge, half of the charge-balance limit. At reltol = 1e-4 the edges were resolved, but the run took more time than the pulse at the same tolerance (62734 iterations with 5 ns edges and 58512 with 20 ns, against 41272).
- A clock from XSPICE's d_osc or square models through a dac_bridge: the cosimulation reported "time reversal" in the Icarus shim, and the first STROBE came 14 us late.
- `.option bypass=1`: 20% more time points, and the first STROBE sample moved from 0.387 uV to -4843 uV.
- A maximum step of 5 us: 3% fewer iterations and the offset-phase sample moved from 0.387 uV to 0.606 uV; not kept.
- A clock edge of 50 ns or 500 ns instead of 5 ns: 4 to 13% fewer time points, but 4 to 10% more iterations.
- `method=gear`: 45% more iterations.

## Measured and not taken

The IA and bias schematics draw their unit devices one by one (the IA's nine tail units and three CMFB loads a side, the bias cell's ten IBIAS diodes and its 4-unit mirrors): 58 transistors that a schematic could draw as 15 instances with mult, 43 fewer. A copy of a 2 ms run with those units merged in its netlist took 12.6 s of device evaluation against 14.9 s for the unmerged copy in one run (20.7 s in a second run beside it, so the saving is uncertain), with the same iterations and the same first STROBE sample within 0.02 nV. We estimate about 12% off a whole-circuit run, and CI from 241 to about 212 CPU minutes; this was not run. It was not done here: it changes two drawn schematics and their comments, and needs one more whole CI run.

## CI

In the first clean-clone CI run with the merged core and KLU, `make check` took 2033 s and 241 CPU minutes on 8 cores (a second run of the same circuit 2261 s and 269, with the imbalance bench at 144.7); by bench (CPU minutes summed over runs): imbalance 121.2 (10 runs, at most 13.9 each), function 42.3 (12, at most 3.9), testmode 36.7 (10, at most 4.2), startup 10.9, model 10.1 and its planted fault 9.0, the other planted faults 3.6, flow 2.0, the small-signal benches about 2.5. Before the merge and KLU, a function run took 12.6 to 14.2 CPU minutes in a clean-clone CI run on this machine, and the CI run of that commit after its submission did not finish within CI's 7200 s.
