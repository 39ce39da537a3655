Julion test-mode bench: the on-chip pair read with no board parts but the supply, VEX, IBIAS and the clock

.option num_threads=1 klu
.param trel=60u
.param tstop=27.2m
* The first chop period runs in normal mode while TEST is synchronised.
.param first_strobe=3
.param board_probes=0
* TEST held high from power-up
.param test_level={vdd}

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/julion_fe.spice
.include $ROOT/benches/frontend_board.spice

.include $ROOT/benches/strobe_samples.spice

* CPU TIME
.control
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
