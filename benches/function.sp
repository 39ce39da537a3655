Julion function bench: one whole measurement from charged capacitors, Rref = 100 kohm

.option num_threads=1 klu
.param rref=100k
.param trel=60u
.param tstop=23.25m
.param first_strobe=1
.param board_probes=1
.param test_level=0

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/julion_fe.spice
.include $ROOT/benches/frontend_board.spice

* REFERENCE RESISTOR AND SENSOR
vrref rref1 rref_a 0
rref rref_a rref2 {rref}
c3 bp bn 220n
c1 e1 x 1u
c2 e2 0 1u
vrx x rx_a 0
rx rx_a 0 {rx}
rsp x sensep 10
rsn 0 sensen 10

* C3 charged to the supply, C1 and C2 empty
.ic v(bp)={vdd} v(bn)=0 v(e1)=0 v(e2)=0 v(x)=0

.include $ROOT/benches/board_values.spice
.include $ROOT/benches/strobe_samples.spice

* CPU TIME
.control
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
