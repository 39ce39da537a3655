* OTA tail and input pair headroom at the operating point (CHA), for the board with the real bias cell.
* Kept apart from the loop control because the tails and pair drains are inner nets of the core,
* which a probe reaches only while its extraction matches the schematic.
.control
set num_threads=1
op
let vsd_tail_pfet_v = v(vdd) - v(xcore.xofap.tail)
let vsd_tail_nfet_v = v(vdd) - v(xcore.xofan.tail)
echo "vsd_tail_pfet_v = $&vsd_tail_pfet_v"
echo "vsd_tail_nfet_v = $&vsd_tail_nfet_v"

* PAIR HEADROOM
* The pair device whose drain sits higher has the lesser source-drain voltage.
let drain_pfet = v(xcore.xofap.n1)
if v(xcore.xofap.n2) > drain_pfet
  let drain_pfet = v(xcore.xofap.n2)
end
let drain_nfet = v(xcore.xofan.n1)
if v(xcore.xofan.n2) > drain_nfet
  let drain_nfet = v(xcore.xofan.n2)
end
let vsd_pair_pfet_v = v(xcore.xofap.tail) - drain_pfet
let vsd_pair_nfet_v = v(xcore.xofan.tail) - drain_nfet
echo "vsd_pair_pfet_v = $&vsd_pair_pfet_v"
echo "vsd_pair_nfet_v = $&vsd_pair_nfet_v"
destroy all
.endc
