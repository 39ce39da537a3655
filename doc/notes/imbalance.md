# Charge-balance bench

The imbalance bench runs 20 chop periods (82.4 ms) at tt_1v80_27C for each of 10 mismatch samples, and every run is a transient of the whole front end with the sequencer's RTL in d_cosim. Its cost is set by the clock. Each edge of CLK, and each event of the bridges that it causes, is a breakpoint after which ngspice restarts from a step of well under 1 ns and doubles it back, so 1 ms takes about 3300 time points and 10800 iterations whatever the maximum step. Most of the CPU time is the evaluation of the devices at each iteration (16.7 s of 23.7 s in a 1 ms development run), so the bench can only save time by simulating fewer devices.

## Reduced top level (not kept)

We tried a top level with only the excitation core, the bias, the IA mux and the IA's input capacitors: spice/julion_fe.spice without the IA's amplifier and the test pair, with Cin (four 22.21 um MIM units a side) from INP and INN to VSS, the IA's bias input device kept on IB_IA, and the kit buffers of IA_RST, TST and the PHASE pins left out. Every switch of the core and the mux was still driven from the RTL through its kit buffer.

Both versions were run whole through `signoff sim` at tt_1v80_27C without mismatch, from development copies of the deck (extracted excitation core, schematics of the other cells). We compared them without mismatch because removing instances can change which mismatch draw each remaining device gets.

| Version | charge_imbalance_pct | dead_charge_high_pc | drive_loss_high_pct | CPU minutes |
|---|---|---|---|---|
| whole front end | 0.0391 | 0.581 | 0.1210 | 34.4 |
| reduced top level | 0.0536 | 0.851 | 0.1279 | 24.9 |

The figures differ by 0.0145 percentage point, three times the 0.005 allowed, so the bench keeps the whole front end. The difference sits in the halves of the reference and sensor phases, where the mux charges INP and INN: the reduced version loses about 0.01% more drive charge in those halves. We take it for the summing nodes, which move with each step of INP while the amplifier settles and are reset with the IA, so capacitors to VSS do not stand for them. A reduced bench would need the IA's own input stage, which leaves little to gain over the 30% saved here.

In 4.12 ms development runs KLU took 84 s against 97 s with the default solver on the reduced top level, and a maximum step of 5 us took off 6% of the time points. Runs on this shared machine scatter by about 20%, so neither option was taken.

## Time limit

A run took 34 CPU minutes on this machine under load before the core's parallel fingers were merged for simulation and KLU was used (doc/notes/simulation-cost.md). In two clean-clone CI runs afterwards the ten runs took at most 13.9 and 16.3 CPU minutes each, 121.2 and 144.7 in all, half of CI's 241 and 269 CPU minutes. The bench keeps `minutes = 120` in signoff/julion.toml, so that a run stays under a third of its limit on a machine two times slower. Its figure at the default tolerance agrees with reltol = 1e-4 within 0.0004 percentage point (doc/notes/simulator-tolerance.md).
