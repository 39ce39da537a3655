* Samples of OUTP - OUTN at the falling edges of STROBE, as the host takes
* them, with CHOP, PHASE and, on a board with Rref and Rx, the loop currents.
.csparam tstop_s={tstop}
.csparam first_strobe={first_strobe}
.csparam board_probes={board_probes}

.control
set num_threads=1
set numdgt=10
save v(outp) v(outn) v(strobe) v(chop) v(phase1) v(phase0)
if board_probes
  save i(vrref) i(vrx) i(vsup) v(xfe.xia.sp) v(xfe.xia.sn)
end
tran 1u $&tstop_s 0 2u uic

let vdiff = v(outp) - v(outn)
if board_probes
* Echo prints six digits and meas keeps seven, which is 10 pA and 1 pA at
* 1 uA, so I(Rref) - I(Rx) is measured on its own waveform, with I(Rx) taken
* in the direction of CHOP.
  let ihigh = i(vrref) - i(vrx)
  let ilow = i(vrref) + i(vrx)
end
meas tran vtop max v(strobe)
let vhalf = vtop / 2

let k = 1
while k <= 12
  let edge = k + first_strobe - 1
  unlet tf sv cv p1 p0 ir ix leak
  meas tran tf when v(strobe)=$&vhalf fall=$&edge
  meas tran sv find vdiff at=$&tf
  meas tran cv find v(chop) at=$&tf
  meas tran p1 find v(phase1) at=$&tf
  meas tran p0 find v(phase0) at=$&tf
  let chopbit = cv gt vhalf
  let phasenum = 2 * (p1 gt vhalf) + (p0 gt vhalf)
  if board_probes
    meas tran ir find i(vrref) at=$&tf
    meas tran ix find i(vrx) at=$&tf
    if chopbit
      meas tran leak find ihigh at=$&tf
    else
      meas tran leak find ilow at=$&tf
    end
    let leak = leak * 1e12
    echo "strobe $&k $&tf $&sv $&chopbit $&phasenum $&ir $&ix $&leak"
  else
    echo "strobe $&k $&tf $&sv $&chopbit $&phasenum"
  end
  if k = 1
    let tfirst = tf
  end
  let k = k + 1
end

if board_probes
  meas tran isup avg i(vsup) from=$&tfirst to=$&tf
  echo "supply $&isup"

* Summing nodes over the first chop period, whose offset phase keeps the
* IA inputs shorted: from cycle 13 after the reset to the second STROBE.
  let tclk = 1 / 32768
  let tstart = tfirst - 50 * tclk
  meas tran tsecond when v(strobe)=$&vhalf fall=2
  meas tran sp0 find v(xfe.xia.sp) at=$&tstart
  meas tran sn0 find v(xfe.xia.sn) at=$&tstart
  meas tran sp1 find v(xfe.xia.sp) at=$&tsecond
  meas tran sn1 find v(xfe.xia.sn) at=$&tsecond
  let droop_dm = 1e6 * ((sp1 - sn1) - (sp0 - sn0))
  let droop_cm = 1e6 * ((sp1 + sn1) - (sp0 + sn0)) / 2
  echo "summing_droop_dm_uv = $&droop_dm"
  echo "summing_droop_cm_uv = $&droop_cm"
end
.endc
