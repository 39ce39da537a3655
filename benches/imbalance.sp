Julion charge-balance bench: Rx = Rref = 100 kohm, C1 and C2 shorted, 20 chop periods

.option num_threads=1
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
save v(chop) i(vrx)
tran 1u $&tstop_s 0 2u uic

meas tran vtop max v(chop)
let vhalf = vtop / 2

* The first chop period settles. Each half runs from one CHOP edge to the
* next, so it holds the drive and the charge returned in the dead time after it.
let net = 0
let total = 0
let h = 0
while h < 40
  let first = h + 3
  let second = h + 4
  unlet ta tb q
  meas tran ta when v(chop)=$&vhalf cross=$&first
  meas tran tb when v(chop)=$&vhalf cross=$&second
  meas tran q integ i(vrx) from=$&ta to=$&tb
  let qnc = q * 1e9
  echo "half_charge_nc = $&qnc"
  let net = net + q
  let total = total + abs(q)
  let h = h + 1
end

let imbalance = 100 * abs(net / 20) / (total / 40)
let net_pc = net * 1e12
echo "net_charge_pc = $&net_pc"
echo "charge_imbalance_pct = $&imbalance"
.endc
.end
