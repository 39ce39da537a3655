Julion charge-balance bench: Rx = Rref = 100 kohm, C1 and C2 shorted, 20 chop periods

.option num_threads=1 klu
.param rref=100k
.param trel=60u
.param tstop=82.4m
.param test_level=0

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/julion_fe.spice
.include $ROOT/benches/frontend_board.spice

* REFERENCE RESISTOR AND SENSOR
* E1 is wired to the floating electrode and E2 to G, as with shorted C1 and C2.
vrref rref1 rref_a 0
rref rref_a rref2 {rref}
c3 bp bn 220n
vrx e1 rx_a 0
rx rx_a 0 {rref}
rsp e1 sensep 10
rsn 0 sensen 10
rg e2 0 10m

.ic v(bp)={vdd} v(bn)=0

.csparam tstop_s={tstop}
.control
set num_threads=1
set numdgt=10
save v(chop) v(strobe) v(xfe.byp) i(vrx) i(vrref)
tran 1u $&tstop_s 0 2u uic

* A failed meas keeps its old value, so each one starts from a value that no
* measurement can give, and any result left at it ends the run.
let vtop = -1
meas tran vtop max v(chop)
if vtop le 0
  echo "imbalance: no CHOP level"
  quit 1
end
let vhalf = vtop / 2
let tdrive = 51 / 32768

* The first chop period settles. Each half runs from one CHOP edge to the
* next, so it holds the drive and the charge returned in the dead time after it.
* The drive runs from BYP opening (cycle 13) to BYP closing at the next dead
* time, and the dead-time charge is the rest of the half.
let net = 0
let total = 0
let loss_high = 0
let loss_low = 0
let dead_high = 0
let dead_low = 0
let halves_high = 0
let halves_low = 0
let h = 0
while h < 40
  let first = h + 3
  let second = h + 4
  let ta = -1
  let tb = -1
  let ton = -1
  let toff = -1
  let ts = -1
  let q = 1e30
  let qd = 1e30
  let il = 1e30
  let cv = 1e30
  meas tran ta when v(chop)=$&vhalf cross=$&first
  meas tran tb when v(chop)=$&vhalf cross=$&second
  meas tran ton when v(xfe.byp)=$&vhalf fall=1 td=$&ta
  meas tran ts when v(strobe)=$&vhalf fall=1 td=$&ton
  meas tran toff when v(xfe.byp)=$&vhalf rise=1 td=$&ts
  meas tran q integ i(vrx) from=$&ta to=$&tb
  meas tran qd integ i(vrx) from=$&ton to=$&toff
  meas tran il find i(vrref) at=$&ts
  meas tran cv find v(chop) at=$&ts

  let failed = (ta lt 0) + (tb lt 0) + (ton lt 0) + (ts lt 0) + (toff lt 0)
  let failed = failed + (q gt 1e29) + (qd gt 1e29) + (il gt 1e29) + (cv gt 1e29)
  let order = (ton le ta) + (ts le ton) + (toff le ts) + (tb le toff)
  if failed > 0
    echo "imbalance: a measurement of half $&h failed"
    quit 1
  end
  if order > 0
    echo "imbalance: the events of half $&h are out of order"
    quit 1
  end
  if il le 0
    echo "imbalance: no loop current at the strobe of half $&h"
    quit 1
  end

  let dir = 2 * (cv gt vhalf) - 1
  let qdead = q - qd
  let loss = 100 * (1 - dir * qd / (il * tdrive))
  let qnc = q * 1e9
  let qdnc = qd * 1e9
  let qdeadpc = qdead * 1e12
  echo "half_charge_nc = $&qnc"
  echo "half_drive_nc = $&qdnc"
  echo "half_dead_pc = $&qdeadpc"
  echo "half_drive_loss_pct = $&loss"
  if dir > 0
    let loss_high = loss_high + loss
    let dead_high = dead_high + qdeadpc
    let halves_high = halves_high + 1
  else
    let loss_low = loss_low + loss
    let dead_low = dead_low + qdeadpc
    let halves_low = halves_low + 1
  end
  let net = net + q
  let total = total + abs(q)
  let h = h + 1
end

if (halves_high ne 20) or (halves_low ne 20)
  echo "imbalance: $&halves_high CHOP-high and $&halves_low CHOP-low halves, not 20 of each"
  quit 1
end

let imbalance = 100 * abs(net / 20) / (total / 40)
let net_pc = net * 1e12
let loss_high = loss_high / halves_high
let loss_low = loss_low / halves_low
let dead_high = dead_high / halves_high
let dead_low = dead_low / halves_low
echo "drive_loss_high_pct = $&loss_high"
echo "drive_loss_low_pct = $&loss_low"
echo "dead_charge_high_pc = $&dead_high"
echo "dead_charge_low_pc = $&dead_low"
echo "net_charge_pc = $&net_pc"
echo "charge_imbalance_pct = $&imbalance"
.endc

* CPU TIME
.control
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
