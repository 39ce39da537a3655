# Bias

The bias cell sinks IBIAS (500 nA) in a diode of ten nfet_01v8 units (0.5/20) and copies it to the two OFA bias outputs, the IA bias output and a 100 nA leg that feeds a pfet_01v8 diode. That diode sets two 200 nA sources for the VREFL and VREFH followers. The followers are pfet_01v8_lvt (24/8), each in its own n-well tied to its source, with the gate of VREFL at VSS and the gate of VREFH at VEX. VCM comes from four equal pfet_01v8_lvt devices (0.42/20) in series, where each half sits in the well of its own source, so VCM is VDD/2 by symmetry. VREFL, VREFH and VCM each have a MIM capacitor to VSS (1 pF, 1 pF and 2 pF).

Nothing in the cell is self-biased, so it starts whenever IBIAS flows.

## Results

Operating point with IBIAS = 500 nA, VEX = 100 mV through 10 kohm, and diode-connected pfet loads on the bias outputs:

| Figure | tt_1v80_27C | ss_1v62_0C | ff_1v98_70C |
|---|---|---|---|
| VREFL | 0.4641 V | 0.5971 V | 0.3028 V |
| VREFH | 0.5638 V | 0.6968 V | 0.4025 V |
| VREFH - VREFL | 99.7 mV | 99.7 mV | 99.7 mV |
| VCM | 0.900 V | 0.810 V | 0.990 V |
| IB_OFAP, IB_OFAN | 95.3 nA | 95.3 nA | 95.2 nA |
| IB_IA | 250.4 nA | 249.3 nA | 251.7 nA |
| Current from VDD | 0.544 uA | 0.507 uA | 0.609 uA |
| IBIAS pin voltage | 0.669 V | 0.705 V | 0.624 V |

Mismatch at tt (40 seeds): VREFH - VREFL has a sigma of 0.9 mV, IB_OFAP / IB_OFAN a sigma of 1.1%, VREFL 1.2 mV and VCM 1.7 mV.

With a supply ramp of 20 us and IBIAS rising with it, VREFL is within 1 mV of its final value 2 us after the ramp ends at every corner, and VCM within 2 mV after 27 us (tt) to 71 us (ss).

The noise of VREFH - VREFL from .noise at tt is 11.4 uVrms over 10 Hz to 10 kHz, with 104 nV/rtHz at 10 kHz and 213 nV/rtHz at 100 Hz. It enters the loop current as a relative error of about 1e-4 rms.

## Design notes

- The VREFL window is narrow. The follower's Vsg moves by 0.295 V between ss_1v62_0C and ff_1v98_70C for any size that puts it near 0.45 V, and the window is 0.3 V wide. A higher current density reduces the spread only slowly (0.26 V at a 0.64 V mid-point). The follower size was therefore chosen to centre the window, which leaves 3 mV at each end.
- A first follower of 10/4 gave a sigma of 2.4 mV on VREFH - VREFL. The area was raised to 24/8 at the same current density, which brings it to 0.9 mV and keeps the window centred.
- The mirror was first drawn with multi-finger devices (nf = 2 to 10, L = 20). The kit's pfet_01v8 model rejects several of these combinations (negative mobility in one bin), and the long-channel nfet did not scale with nf (W = 1, nf = 2 gave 59 mV less Vgs than W = 0.5 at equal current per finger). Every mirror device is now a single-finger unit and ratios come from the number of units.
- The OFA outputs first used two units each (0.5/20), which gave a sigma of 2.1% on IB_OFAP / IB_OFAN. The two OTAs' losses must match within 4% for the charge balance, so each output is now four pairs of units in series (2/40 in all), which halves the sigma. The body effect of the upper units makes both outputs 95 nA instead of 100 nA.
