Julion OFA loops, both OFAs in the excitation core
* rshunt lets the CHB transient start at ss_1v62_0C. 1 Tohm to ground moves 0.1 pA, far below loop leakage.
* KLU and a 1 us print step: the default solver stopped within the first nanoseconds
* of some transients with the two-stage OTAs (timestep too small at the FB probes).
.option num_threads=1 method=gear rshunt=1e12 klu

* SUPPLY AND BIAS INPUTS
vdd vdd 0 {vdd}
vss vss 0 0
iibias vdd ibias 500n
ribias vdd ibias 100meg
vvex vexsrc vss 0.1
rvex vexsrc vex 10k
xbias vdd vss ibias vex vrefh vrefl vcm ib_ofap ib_ofan ib_ia bias
* IA bias input
xialoadb ib_ia ib_ia vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=4 ad=0.29 as=0.58 pd=3.16 ps=6.32 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

.include $ROOT/spice/excitation_core.spice
.include $ROOT/benches/ofa_loop_board.spice
.include $ROOT/benches/ofa_loop_headroom.spice
.include $ROOT/benches/ofa_loop_control.spice

* CPU TIME
.control
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
