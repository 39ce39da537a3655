Julion OFA loops of the excitation core alone, references and bias currents from the bench
* rshunt lets the CHB transient start at ss_1v62_0C. 1 Tohm to ground moves 0.1 pA, far below loop leakage.
* KLU and a 1 us print step: the default solver stopped within the first nanoseconds
* of some transients with the two-stage OTAs (timestep too small at the FB probes).
.option num_threads=1 method=gear rshunt=1e12 klu

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* REFERENCES AND BIAS CURRENTS
* 300 kohm is about the output resistance of the bias cell's followers, and the two
* 100 nA sinks stand for its IB_OFAP and IB_OFAN outputs.
vrefl_src vrefl_s vss 0.45
rrefl vrefl_s vrefl 300k
vrefh_src vrefh_s vss 0.55
rrefh vrefh_s vrefh 300k
iibp ib_ofap vss 100n
ribp ib_ofap vss 100meg
iibn ib_ofan vss 100n
ribn ib_ofan vss 100meg

.include $ROOT/benches/ofa_loop_board.spice
.include $ROOT/benches/ofa_loop_control.spice

* CPU TIME
.control
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
