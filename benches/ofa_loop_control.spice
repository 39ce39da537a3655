.control
set num_threads=1
save v(vdd) v(r1) v(r2) v(fbp) v(fbn)
op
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
  tran 1u 800u 0 0.2u
  let tend = time[length(time)-1]
  if tend < 799u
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
  let tlast = 1
  meas tran tlast when adev=thr cross=last
  if tlast > 799u
    echo "error: state $state common-mode step never fell below 2% of its peak"
    quit 1
  end
  let settle = (tlast - 10.5u)*1e6
  set ringing = 0
  * Anything above 2% of the peak in the last 200 us is taken as an oscillation,
  * a slewing limit cycle included.
  let late = 1
  meas tran late max adev from=600u to=800u
  let residual = 100*late/peak
  echo "cm_step_residual_pct = $&residual"
  if late > thr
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
      set pm_pfet_value = "$&pm"
      echo "pm_pfet_deg = $&pm"
      echo "note: state $state pfet break crosses at $&fc Hz"
    end
    if $brk = 2
      let pm_min = $pm_pfet_value
      if pm < pm_min
        let pm_min = pm
      end
      echo "pm_nfet_deg = $&pm"
      echo "pm_min_deg = $&pm_min"
      echo "note: state $state nfet break crosses at $&fc Hz"
    end
    if $brk = 3
      echo "cm_crossover_hz = $&fc"
      echo "note: state $state common-mode margin $&pm deg"
    end
  end
end
.endc
