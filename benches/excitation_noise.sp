Julion excitation noise at the sensor, Rx = Rref = 100 kohm, closed loop
* Devices are silent in a transient, so the figure is an estimate from .noise of the
* closed loop in the CHA state, with the real bias cell and board. KLU is left out
* because it breaks .noise.
.option num_threads=1 rshunt=1e12
.param rref=100k

* SUPPLY AND BIAS INPUTS
vdd vdd 0 {vdd}
vss vss 0 0
iibias vdd ibias 500n
ribias vdd ibias 100meg
vvex vexsrc vss dc 0.1 ac 0
rvex vexsrc vex 10k
xbias vdd vss ibias vex vrefh vrefl vcm ib_ofap ib_ofan ib_ia bias
* IA bias input
xialoadb ib_ia ib_ia vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=4 ad=0.29 as=0.58 pd=3.16 ps=6.32 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

.include $ROOT/spice/excitation_core.spice
.include $ROOT/benches/ofa_loop_board.spice

.control
set num_threads=1
op
let vx = abs(v(x))
if vx < 0.05
  echo "error: sensor voltage $&vx V, the loop is not running"
  quit 1
end
set vx_value = "$&vx"

* Vref and Vx are read 7.8 ms apart, so their noise is uncorrelated. Each of them is
* (S_high - S_low) / 2 with the noise over root two, and the ratio of one reading then
* scatters by the noise over Vx.
noise v(x) vvex dec 20 10 10k 1
setplot noise2
let excitation_noise_uvrms = 1e6*onoise_total
let ratio_noise_pct = 100*onoise_total/$vx_value
echo "excitation_noise_uvrms = $&excitation_noise_uvrms"
echo "ratio_noise_pct = $&ratio_noise_pct"
.endc

* CPU TIME
.control
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
