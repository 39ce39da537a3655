* OTA tail headroom at the operating point, for the board with the real bias cell.
* Kept apart from the loop control because the tails are inner nets of the core,
* which a probe reaches only while its extraction matches the schematic.
.control
set num_threads=1
op
let vsd_tail_pfet_v = v(vdd) - v(xcore.xofap.tail)
let vsd_tail_nfet_v = v(vdd) - v(xcore.xofan.tail)
echo "vsd_tail_pfet_v = $&vsd_tail_pfet_v"
echo "vsd_tail_nfet_v = $&vsd_tail_nfet_v"
destroy all
.endc
