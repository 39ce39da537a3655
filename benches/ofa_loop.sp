Julion OFA loops, both OFAs in the excitation core
* rshunt lets the CHB transient start at ss_1v62_0C. 1 Tohm to ground moves 0.1 pA, far below loop leakage.
.option num_threads=1 method=gear rshunt=1e12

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

* OFAS AND LOOP PROBES
* FB is a MOS gate, so a series source at FB reads the return ratio exactly.
xofap vdd vss ib_ofap vrefh fbp bp r1 ofa_pfet
xofan vdd vss ib_ofan vrefl fbn n r2 ofa_nfet
vprobep fbp r1 dc 0 ac 0
vproben fbn r2 dc 0 ac 0

* CHOPPER AND RESET SWITCHES
xchop vss n bn e1 e2 cha_e1 cha_e2 chb_e1 chb_e2 byp chopper
xreset vdd vss bp bn e1 e2 k1_n k2 k3 k4 reset_switches
vcha cha vss {vdd}
vchb chb vss 0
voff off vss 0
rcha1 cha cha_e1 10k
rcha2 cha cha_e2 10k
rchb1 chb chb_e1 10k
rchb2 chb chb_e2 10k
rbyp off byp 10k
rk1 vdd k1_n 10k
rk2 off k2 10k
rk3 off k3 10k
rk4 off k4 10k

* BOARD
rref r1 r2 {rref}
rx x 0 {rref}
c1 e1 x 1u
c2 e2 0 1u
c3 bp bn 220n
cpin_r1 r1 vss 5p
cpin_r2 r2 vss 5p
cpin_bp bp vss 5p
cpin_bn bn vss 5p
cpin_e1 e1 vss 5p
cpin_e2 e2 vss 5p
* IA input capacitors in the reference phase
xcia1 r1 vss sky130_fd_pr__cap_mim_m3_1 W=44.72 L=44.72 MF=1 m=1
xcia2 r2 vss sky130_fd_pr__cap_mim_m3_1 W=44.72 L=44.72 MF=1 m=1

* Charge state at the start of a drive half: C3 holds VDD, C1 and C2 are empty.
* The chokes carry it into the operating point and are open above 100 Hz.
vhold3 bp hold3 {vdd}
lhold3 hold3 bn 1k
lhold1 e1 x 1k
lhold2 e2 0 1k

* WIRE LOADS
cw_r1 r1 vss 40f
cw_r2 r2 vss 40f
cw_bp bp vss 40f
cw_bn bn vss 40f
cw_n n vss 30f
cw_e1 e1 vss 30f
cw_e2 e2 vss 30f
cw_vrefh vrefh vss 30f
cw_vrefl vrefl vss 30f
cw_ibp ib_ofap vss 20f
cw_ibn ib_ofan vss 20f

* COMMON-MODE CHARGE STEP
* 1 pC into each of R1 and R2, 0.5 us edge
vkick kick vss pwl(0 0 10u 0 10.5u 1)
ckick1 kick r1 1p
ckick2 kick r2 1p

.control
set num_threads=1
save v(vdd) v(r1) v(r2) v(fbp) v(fbn) v(xofap.tail) v(xofan.tail)
op
let vsd_tail_pfet_v = v(vdd) - v(xofap.tail)
let vsd_tail_nfet_v = v(vdd) - v(xofan.tail)
echo "vsd_tail_pfet_v = $&vsd_tail_pfet_v"
echo "vsd_tail_nfet_v = $&vsd_tail_nfet_v"
set supply = $&v(vdd)

* state 1 is CHA (N-E1, BN-E2), state 2 is CHB (N-E2, BN-E1)
foreach state 1 2
  if $state = 1
    alter vcha dc=$supply
    alter vchb dc=0
  else
    alter vcha dc=0
    alter vchb dc=$supply
  end

  * COMMON-MODE STEP
  alter vprobep acmag=0
  alter vproben acmag=0
  tran 0.1u 400u 0 0.2u
  let tend = time[length(time)-1]
  if tend < 399u
    echo "error: state $state transient stopped at $&tend s"
    quit 1
  end
  let vcm = (v(r1)+v(r2))/2
  meas tran vcm0 find vcm at=9u
  let dev = vcm - vcm0
  let peak = vecmax(dev)
  let overshoot = -100*vecmin(dev)/peak
  if overshoot < 0
    let overshoot = 0
  end
  let adev = abs(dev)
  let thr = 0.02*peak
  meas tran tlast when adev=thr cross=last
  let settle = (tlast - 10.5u)*1e6
  set ringing = 0
  * A response still outside 2% near the end is taken as an oscillation.
  if tlast > 360u
    set ringing = 1
    echo "note: state $state common-mode step has not settled, margins set to 0"
  end
  echo "cm_step_overshoot_pct = $&overshoot"
  echo "cm_step_settle_us = $&settle"

  * LOOP BREAKS
  foreach brk 1 2 3
    if $brk = 1
      alter vprobep acmag=1
      alter vproben acmag=0
    end
    if $brk = 2
      alter vprobep acmag=0
      alter vproben acmag=1
    end
    if $brk = 3
      alter vprobep acmag=1
      alter vproben acmag=1
    end
    ac dec 20 100 100meg
    if $brk = 1
      let lg = -v(r1)/v(fbp)
    end
    if $brk = 2
      let lg = -v(r2)/v(fbn)
    end
    if $brk = 3
      let lg = -(v(r1)+v(r2))/(v(fbp)+v(fbn))
    end
    let mag = db(lg)
    let ph = 180/pi*cph(lg)
    let npts = length(mag)

    * worst margin over every falling unity crossing
    let k = 1
    let pm = 999
    let fc = 0
    let ncross = 0
    while k < npts
      let a0 = mag[k-1]
      let a1 = mag[k]
      if a0 >= 0 and a1 < 0
        let fr = a0/(a0-a1)
        let pmx = 180 + ph[k-1] + fr*(ph[k]-ph[k-1])
        if pmx < pm
          let pm = pmx
          let fc = real(frequency[k-1])*exp(fr*ln(real(frequency[k])/real(frequency[k-1])))
        end
        let ncross = ncross + 1
      end
      let k = k + 1
    end
    if ncross = 0
      let pm = 0
      echo "note: state $state break $brk has no unity-gain crossing"
    end
    if mag[npts-1] >= 0
      let pm = 0
      echo "note: state $state break $brk is above unity at the top of the sweep"
    end
    if $ringing = 1
      let pm = 0
    end

    if $brk = 1
      echo "pm_pfet_deg = $&pm"
      echo "note: state $state pfet break crosses at $&fc Hz"
    end
    if $brk = 2
      echo "pm_nfet_deg = $&pm"
      echo "note: state $state nfet break crosses at $&fc Hz"
    end
    if $brk = 3
      echo "cm_crossover_hz = $&fc"
      echo "note: state $state common-mode margin $&pm deg"
    end
  end
end
.endc
.end
