Julion instrumentation amplifier: input-referred noise in the sensor phase, 10 Hz to 10 kHz and in one sample
* Both figures are estimated from .noise with the reset open. The sampled kT/C noise of
* the reset is left out on purpose: both samples of a chop period are steps from the
* same reset, so that charge cancels in S_high - S_low.
.option num_threads=1
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 500n
vex vexs 0 0.1
rex vexs vex 10k
xbias vdd 0 ibias vex vrefh vrefl vcm ib_ofap ib_ofan ib_ia bias
xofap ib_ofap ib_ofap vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=2.5 nf=1 ad='2.5*0.29' as='2.5*0.29' pd='2*(2.5+0.29)' ps='2*(2.5+0.29)' nrd='0.29/2.5' nrs='0.29/2.5' sa=0 sb=0 sd=0 mult=1 m=1
xofan ib_ofan ib_ofan vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=2.5 nf=1 ad='2.5*0.29' as='2.5*0.29' pd='2*(2.5+0.29)' ps='2*(2.5+0.29)' nrd='0.29/2.5' nrs='0.29/2.5' sa=0 sb=0 sd=0 mult=1 m=1

* BOARD
* Rx from SENSEP to the grounded electrode; vsig is the input the noise is referred to
rx sensep xsrc 50k
vsig xsrc 0 dc 0 ac 1
cpin sensep 0 5p
vsenn sensen 0 0
vr1 r1s 0 0.55
rr1 r1s r1 10k
vr2 r2s 0 0.45
rr2 r2s r2 10k
rtrp trp 0 100k
rtrn trn 0 100k
rtxp txp 0 100k
rtxn txn 0 100k
cl1 outp 0 5p
cl2 outn 0 5p

* CONTROL
* sensor pair selected, reset open
xbrst 0 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1
xbsh 0 0 0 vdd vdd short sky130_fd_sc_hd__buf_1
xbps vdd 0 0 vdd vdd p_sns sky130_fd_sc_hd__buf_1
xbns vdd 0 0 vdd vdd n_sns sky130_fd_sc_hd__buf_1

* AMPLIFIER
xmux 0 inp inn sensep sensen r1 r2 trp trn txp txn p_sns 0 0 0 0 0 n_sns 0 0 0 0 0 short ia_mux
xia vdd 0 ib_ia vcm inp inn outp outn rst ia

* WIRE LOADS
cw1 inp 0 30f
cw2 inn 0 30f
cw3 outp 0 30f
cw4 outn 0 30f
cw5 vcm 0 30f
cw6 ib_ia 0 30f
cw7 rst 0 30f
cw8 xia.sp 0 20f
cw9 xia.sn 0 20f

* HELD CHARGE
* The summing nodes, the sense node and the outputs hold the charge of the last
* reset. These noiseless inductors give them that level at DC only (over 6e9 ohm
* at 10 Hz).
lhsp xia.sp xia.vcmi 1e14
lhsn xia.sn xia.vcmi 1e14
lho outp outn 1e14
lhc xia.cms outp 1e14

.control
set num_threads=1
noise v(outp,outn) vsig dec 20 10 10k
setplot noise2
let noise_uvrms = 1e6*inoise_total
print noise_uvrms

* ONE SAMPLE
* The host samples the output at an instant, so one sample holds the whole band.
* Above the closed-loop bandwidth the gain from vsig falls faster than the OTA's
* output noise, so the output noise is referred to the input by the gain at 100 Hz.
ac lin 1 100 100
let gain_100hz = mag(v(outp)-v(outn))
set gain_100hz = "$&gain_100hz"
noise v(outp,outn) vsig dec 20 10 10meg
let total = -1
let total = onoise_total
if total <= 0
  echo "error: no whole-band noise result"
  quit 1
end
let sample_noise_uv = 1e6*total/$gain_100hz
print sample_noise_uv
.endc

* CPU TIME
.control
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
