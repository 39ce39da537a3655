Julion loop current at the start of each drive half, Rx = Rref = 100 kohm, for the datasheet

.option num_threads=1 klu
.param rref=100k
.param rx=100k
.param trel=60u
.param tstop=6.2m
.param test_level=0

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/julion_fe.spice
.include $ROOT/benches/frontend_board.spice

* REFERENCE RESISTOR AND SENSOR
vrref rref1 rref_a 0
rref rref_a rref2 {rref}
c3 bp bn 220n
c1 e1 x 1u
c2 e2 0 1u
vrx x rx_a 0
rx rx_a 0 {rx}
rsp x sensep 10
rsn 0 sensen 10

.ic v(bp)={vdd} v(bn)=0 v(e1)=0 v(e2)=0 v(x)=0

.csparam tstop_s={tstop}
.control
set num_threads=1
save v(chop) v(xfe.byp) i(vrref) i(vrx)
tran 1u $&tstop_s 0 2u uic

* The halves after the first one, which starts from the reset state
let vtop = -1
meas tran vtop max v(chop)
if vtop le 0
  echo "drive_start: no CHOP level"
  quit 1
end
let vhalf = vtop / 2
let k = 2
while k <= 3
  let ton = -1
  meas tran ton when v(xfe.byp)=$&vhalf fall=$&k
  if ton le 0
    echo "drive_start: BYP did not open for drive $&k"
    quit 1
  end
  echo "drive_start $&k $&ton"
  let k = k + 1
end
linearize i(vrref) i(vrx) v(chop)
wrdata drive_start.txt i(vrref) i(vrx) v(chop)
.endc
.end
