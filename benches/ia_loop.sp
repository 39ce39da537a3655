Julion instrumentation amplifier: loop stability, open-loop gain and closed-loop gain for 10 mV and 100 mV
.option num_threads=1
.option reltol=1e-5 vntol=1e-8 abstol=1e-14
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
* sensor side through 10 kohm, SENSEN is the grounded electrode
vsen sig 0 dc 0 ac 0 pwl(0 0.01 1.98m 0.01 1.99m 0.1)
rsen sig sensep 10k
cpin sensep 0 5p
vsenn sensen 0 0
* loop nodes held by the OFAs, and the idle test pair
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
* The DC values serve the small-signal runs (reset open, sensor pair selected),
* the waveforms the transient: reset, then the sensor pair connects at cycle 13.
vrsti rsti 0 dc 0 pwl(0 {vdd} 336u {vdd} 336.01u 0 2014u 0 2014.01u {vdd} 2289u {vdd} 2289.01u 0)
vshi shorti 0 dc 0 pwl(0 {vdd} 397u {vdd} 397.01u 0 1953u 0 1953.01u {vdd} 2350u {vdd} 2350.01u 0)
vpsi psnsi 0 dc {vdd} pwl(0 0 397u 0 397.01u {vdd} 1953u {vdd} 1953.01u 0 2350u 0 2350.01u {vdd})
xbrst rsti 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1
xbsh shorti 0 0 vdd vdd short sky130_fd_sc_hd__buf_1
xbps psnsi 0 0 vdd vdd p_sns sky130_fd_sc_hd__buf_1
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
* In the small-signal runs the summing nodes, the sense node and the outputs hold
* the charge of the last reset. Each branch below gives them that level at DC only:
* it is set to 1e14 H and 1 kohm before those runs (over 6e9 ohm at 10 Hz), and
* stays open through 1e15 ohm in the transient.
lhsp xia.sp hsp 1u
rhsp hsp xia.vcmi 1e15
lhsn xia.sn hsn 1u
rhsn hsn xia.vcmi 1e15
lho outp ho 1u
rho ho hod 1e15
vhod hod outn 0
lhc xia.cms hc 1u
rhc hc hcd 1e15
vhcd hcd outp 0
lhc2 xia.cms hc2 1u
rhc2 hc2 hcd2 1e15
vhcd2 hcd2 outn 0

* INJECTION FOR THE LOOP GAINS
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0
icms 0 xia.cms dc 0 ac 0
isp 0 xia.sp dc 0 ac 0
isn 0 xia.sn dc 0 ac 0

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xia.sp) v(xia.sn) v(xia.cms)

* CLOSED-LOOP GAIN AFTER A RESET
tran 0.2u 3.86m
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
meas tran out10a find vod at=381u
meas tran out10b find vod at=1892u
meas tran in10a find vid at=381u
meas tran in10b find vid at=1892u
meas tran out100a find vod at=2335u
meas tran out100b find vod at=3845u
meas tran in100a find vid at=2335u
meas tran in100b find vid at=3845u
let gain_10mv = (out10b-out10a)/(in10b-in10a)
let gain_100mv = (out100b-out100a)/(in100b-in100a)
let gain_diff_pct = 100*(gain_10mv-gain_100mv)/gain_100mv
print gain_10mv gain_100mv gain_diff_pct

* DIFFERENTIAL LOOP
* T = A b from two runs: A from a drive at the input, b from a current into the outputs.
foreach hold hsp hsn ho hc hc2
  alter l$hold = 1e14
  alter r$hold = 1k
end
alter @vsen[acmag] = 1
ac dec 20 10 100meg
let adm = (v(outp)-v(outn))/(v(xia.sp)-v(xia.sn))
alter @vsen[acmag] = 0
alter @iop[acmag] = 0.5
alter @ion[acmag] = -0.5
ac dec 20 10 100meg
let bdm = -(v(xia.sp)-v(xia.sn))/(v(outp)-v(outn))
let tdm = ac1.adm*bdm
let tdm_mag = mag(tdm)
let tdm_ph = 180/pi*ph(tdm)
meas ac fdm when tdm_mag=1 cross=1
meas ac phdm find tdm_ph at=fdm
let pm_dm_deg = 180+phdm
if pm_dm_deg > 180
  let pm_dm_deg = pm_dm_deg-360
end
print fdm pm_dm_deg
* With one low pole the loop gain crosses over at the closed-loop bandwidth.
let bandwidth_hz = fdm
print bandwidth_hz

* COMMON-MODE LOOP
* T = -s g: s from a common-mode current into the outputs, g from a current into CMS.
alter @ion[acmag] = 0.5
ac dec 20 10 100meg
let scm = v(xia.cms)/((v(outp)+v(outn))/2)
alter @iop[acmag] = 0
alter @ion[acmag] = 0
alter @icms[acmag] = 1
ac dec 20 10 100meg
let gcm = ((v(outp)+v(outn))/2)/v(xia.cms)
let tcm = -ac3.scm*gcm
let tcm_mag = mag(tcm)
let tcm_ph = 180/pi*ph(tcm)
meas ac fcm when tcm_mag=1 cross=1
meas ac phcm find tcm_ph at=fcm
let pm_cm_deg = 180+phcm
if pm_cm_deg > 180
  let pm_cm_deg = pm_cm_deg-360
end
print fcm pm_cm_deg
let pm_min_deg = ac2.pm_dm_deg
if pm_cm_deg < ac2.pm_dm_deg
  let pm_min_deg = pm_cm_deg
end
print pm_min_deg

* OPEN-LOOP GAIN AT THE ENDS OF THE SWING
* The outputs are held 0.4 V apart at DC by the inductor loop, a differential
* current drives the summing nodes and the gain is taken well below the
* dominant pole.
alter @icms[acmag] = 0
alter @isp[acmag] = 0.5
alter @isn[acmag] = -0.5
alter vhod dc = 0.4
alter vhcd dc = -0.2
alter vhcd2 dc = 0.2
ac lin 1 1m 1m
let aol_pos = (v(outp)-v(outn))/(v(xia.sp)-v(xia.sn))
let aol_pos_db = db(aol_pos)
print aol_pos_db
alter vhod dc = -0.4
alter vhcd dc = 0.2
alter vhcd2 dc = -0.2
ac lin 1 1m 1m
let aol_neg = (v(outp)-v(outn))/(v(xia.sp)-v(xia.sn))
let aol_neg_db = db(aol_neg)
print aol_neg_db
.endc

* CPU TIME
.control
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
