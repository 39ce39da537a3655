Julion noise of one reading: the IA and the excitation noise through the IA's bandwidth
* Devices are silent in a transient, so every figure is an estimate from .noise of the
* closed excitation loop in the CHA state with the mux and the IA behind it, integrated
* at OUTP - OUTN from 10 Hz to 10 MHz and referred to the IA input by its gain of 4.
* Each phase gives V = (S_high - S_low) / 2 from two samples 1.95 ms apart, and the
* three phases are read 7.8 ms apart. The estimate takes these samples as uncorrelated,
* which holds for the noise above a few hundred hertz that makes up most of each
* sample, so var(V) is half the variance of one sample. The board keeps its 4 pF
* stand-in for the IA input on R1 and R2, so the reference phase carries 4 pF more
* there than the chip does. KLU is left out because it breaks .noise.
.option num_threads=1 rshunt=1e12
.param rref=100k
.csparam rx_ohm={rx}
.csparam vdd_level={vdd}
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND BIAS INPUTS
vdd vdd 0 {vdd}
vss vss 0 0
iibias vdd ibias 500n
ribias vdd ibias 100meg
vvex vexsrc vss dc 0.1 ac 0
rvex vexsrc vex 10k
xbias vdd vss ibias vex vrefh vrefl vcm ib_ofap ib_ofan ib_ia bias

.include $ROOT/spice/excitation_core.spice
.include $ROOT/benches/ofa_loop_board.spice

* SENSE LINES AND IDLE TEST PAIR
rsp x sensep 10
rsn 0 sensen 10
cpin_sensep sensep 0 5p
cpin_sensen sensen 0 5p
rtrp trp 0 100k
rtrn trn 0 100k
rtxp txp 0 100k
rtxn txn 0 100k

* MUX CONTROLS
* The DC level of each source selects the phase; the buffers give the switches
* their real drive.
vpsns psnsi 0 dc 0
vpref prefi 0 dc 0
vnsns nsnsi 0 dc {vdd}
vnref nrefi 0 dc 0
vshort shorti 0 dc {vdd}
xbps psnsi vss vss vdd vdd p_sns sky130_fd_sc_hd__buf_1
xbpr prefi vss vss vdd vdd p_ref sky130_fd_sc_hd__buf_1
xbns nsnsi vss vss vdd vdd n_sns sky130_fd_sc_hd__buf_1
xbnr nrefi vss vss vdd vdd n_ref sky130_fd_sc_hd__buf_1
xbsh shorti vss vss vdd vdd short sky130_fd_sc_hd__buf_1
xbrst vss vss vss vdd vdd rst sky130_fd_sc_hd__buf_1

* AMPLIFIER
xmux vss inp inn sensep sensen r1 r2 trp trn txp txn p_sns p_ref vss vss vss vss
+ n_sns n_ref vss vss vss vss short ia_mux
xia vdd vss ib_ia vcm inp inn outp outn rst ia
cl1 outp 0 5p
cl2 outn 0 5p

* WIRE LOADS
cw1 inp 0 30f
cw2 inn 0 30f
cw3 outp 0 30f
cw4 outn 0 30f
cw5 vcm 0 30f
cw6 ib_ia 0 30f
cw7 xia.sp 0 20f
cw8 xia.sn 0 20f

* HELD CHARGE
* The summing nodes, the sense node and the outputs hold the charge of the last
* reset. These noiseless inductors give them that level at DC only.
lhsp xia.sp xia.vcmi 1e14
lhsn xia.sn xia.vcmi 1e14
lho outp outn 1e14
lhc xia.cms outp 1e14

.control
set num_threads=1
alter rx = $&rx_ohm

* OFFSET PHASE: INP and INN shorted to SENSEN
op
let iloop = abs(v(r1) - v(r2)) / 100e3
let isensor = abs(v(x)) / $&rx_ohm
if iloop < 0.5e-6
  echo "error: loop current $&iloop A, the loop is not running"
  quit 1
end
if isensor < 0.5 * iloop
  echo "error: sensor current $&isensor A against $&iloop A in Rref"
  quit 1
end
noise v(outp,outn) vvex dec 20 10 10meg
setplot noise2
let total = -1
let total = onoise_total
if total <= 0
  echo "error: no noise result in the offset phase"
  quit 1
end
let sigma_offset = total / 4
set sigma_offset = "$&sigma_offset"

* REFERENCE PHASE: INP on R1, INN on R2 (CHOP high)
alter vshort dc = 0
alter vnsns dc = 0
alter vpref dc = $&vdd_level
alter vnref dc = $&vdd_level
op
let vref_value = abs(v(r1) - v(r2))
if vref_value < 0.05
  echo "error: reference voltage $&vref_value V, the loop is not running"
  quit 1
end
set vref_value = "$&vref_value"
noise v(outp,outn) vvex dec 20 10 10meg
setplot noise4
let total = -1
let total = onoise_total
if total <= 0
  echo "error: no noise result in the reference phase"
  quit 1
end
let sigma_reference = total / 4
set sigma_reference = "$&sigma_reference"

* SENSOR PHASE: INP on SENSEP, INN on SENSEN
alter vpref dc = 0
alter vnref dc = 0
alter vpsns dc = $&vdd_level
alter vnsns dc = $&vdd_level
op
let vx_value = abs(v(sensep) - v(sensen))
if vx_value < 0.5 * $&rx_ohm * 1e-6 * 0.5
  echo "error: sensor voltage $&vx_value V, the loop is not running"
  quit 1
end
set vx_value = "$&vx_value"
noise v(outp,outn) vvex dec 20 10 10meg
setplot noise6
let total = -1
let total = onoise_total
if total <= 0
  echo "error: no noise result in the sensor phase"
  quit 1
end
let sigma_sensor = total / 4
set sigma_sensor = "$&sigma_sensor"

* SCATTER OF ONE READING
* r = (Vx - Voff) / (Vref - Voff), var(V) = sigma^2 / 2 in each phase
let var_offset = $sigma_offset^2 / 2
let var_reference = $sigma_reference^2 / 2
let var_sensor = $sigma_sensor^2 / 2
let rel_sq = var_sensor / $vx_value^2 + var_reference / $vref_value^2
let rel_sq = rel_sq + var_offset * (1 / $vx_value - 1 / $vref_value)^2
let reading_scatter_pct = 100 * sqrt(rel_sq)
let offset_sample_uv = 1e6 * $sigma_offset
let reference_sample_uv = 1e6 * $sigma_reference
let sensor_sample_uv = 1e6 * $sigma_sensor
echo "offset_sample_uv = $&offset_sample_uv"
echo "reference_sample_uv = $&reference_sample_uv"
echo "sensor_sample_uv = $&sensor_sample_uv"
echo "reading_scatter_pct = $&reading_scatter_pct"
.endc

* CPU TIME
.control
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
