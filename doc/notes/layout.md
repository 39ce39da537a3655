# Excitation core layout

The excitation core (cell excitation_core) holds both OFAs with their pass devices, the chopper and the reset switches, exactly as spice/excitation_core.spice connects them. It is drawn by one Magic script, layout/excitation_core.tcl, in which every device comes from the sky130A generators (sky130::*_draw) and every wire is placed by the script itself.

| Command | Writes |
|---|---|
| `make layout` | build/layout/excitation_core.gds and the .mag cells |
| `make core-schematic` | build/core/excitation_core.spice, the LVS schematic: the netlists of ofa_pfet, ofa_nfet, chopper and reset_switches, then spice/excitation_core.spice without its estimated wire loads |
| `make layout-plot` | doc/excitation_core_layout.png |
| `signoff run signoff/excitation_core.toml` | DRC, LVS, extraction and the phase margin row on the extracted core |
| `signoff extract signoff/excitation_core.toml` | build/extracted/excitation_core.spice |

![Excitation core](../excitation_core_layout.png)

## Floorplan

The core is 541.9 um wide and 197.8 um high (107166 um2, read from the GDS with KLayout). It has three rows of devices and one routing channel, from top to bottom:
- the upper row holds the pfets (MIB0, MIB1 and MTAIL, the input pairs with their dummies, M6, M7, the pfet pass device and K1)
- the channel has one metal2 track for each net
- the lower row holds the nfets (the load mirror MLD1 and MLD2, M5, M8, the nfet pass device, the five chopper switches, K2, K4 and K3)
- the capacitor row holds CM1 and CM2 of each OFA, with the RZ resistors at the outer ends

The two OFAs are mirror images about the vertical axis, with ofa_pfet on the left and ofa_nfet on the right. The switches sit at the right end of the lower row.

Every device is one generator call in a cell of its own, with its own guard ring tied to its body. The input pair of each OFA is the one exception: both devices and their dummies are the fingers of one generator call in one guard ring (see Matching). The source and drain stripes run in metal1 across the bottom of the ring to metal2 straps below it, the gate contacts along the top are joined by a metal1 bar, and each net of the device ends at a column place beside the ring. Columns from the upper row run down to their tracks in metal1. The lower row and the capacitor row are turned upside down, so their straps face the channel, and their columns run up in metal3 and metal4. The tracks of the capacitor row's nets lie at the top of the channel, where no metal3 column of another net passes. The script stops with a message if two columns of different nets come closer than their spacing or if two nets that share a track overlap.

One set of device cells serves both OFAs, and the nets are renamed where a cell is placed. Each block keeps the schematic's finger width and length, so the extracted devices fall in the same model bins as the schematic's. K3 stays one 7 um finger for the same reason.

The pfet pass device (100/0.5, ten fingers) has an n-well of its own, tied to BP at its source stripes. The nfet pass device (6/1, two fingers) sits in a p-well over deep n-well. Its guard ring is tied to N at the source stripes, and the n-well ring around the deep n-well is tied to VDD.

## Matching

| Devices | Arrangement |
|---|---|
| MIN1 and MIN2 of each OFA | common centroid in one array of eighteen 5/8 fingers in one guard ring: dummy, four A, eight B, four A, dummy. Every second stripe is the tail, so each device has as many fingers with the source on the left as on the right. The dummies share the tail stripes at the array's ends and their gates are tied to the outer stripe. A's and B's gates are joined by two metal2 bars above the ring |
| MIB0, MTAIL and MIB1 of both OFAs | one row across the axis: MIB0, MTAIL, MIB1 of ofa_pfet, then MIB1, MTAIL, MIB0 of ofa_nfet. Each tail lies between its own two diode halves, and the two groups are mirror images |
| CM1A to CM1D of both OFAs | two arrays of 16 units of 35.36 um side by side at the axis, 20000 um2 each (four units of 70.71 um in the schematic) |
| CM2 of both OFAs | 2 by 2 arrays of 19.37 um units beside the CM1 arrays |
| RZ1 to RZ4 | ten res_high_po_0p35 segments of 35 um in series (350 um, as the schematic's four segments of 87.5 um) |

LVS merges the units of each capacitor and the fingers of each transistor, and drops the dummies, whose terminals are all on one net.

## Results

From `signoff run signoff/excitation_core.toml` on the extracted core (parasitics "c"), which ends SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS, Magic and netgen | match |
| Area (excitation_core.area_um2) | 107166 um2 |
| Wiring capacitance (excitation_core.wiring_fF) | 6171 fF |
| core_phase_margin, Rref 10 kohm and 1 Mohm, three corners | 69.6 deg to 80.5 deg (worst at ff_1v98_70C, 1 Mohm) |
| Devices and ports matched by LVS | 51 and 23 |

The planted fault tests/faults/core_cm2_on_source.patch (CM2 on the pass device's source) applies to this script; signoff/excitation_core.toml runs it. On a copy of the project with the patch, `signoff sim signoff/julion.toml ofa_loop` (extracted, every corner, both Rref) gives 0 deg for both loops, because the common-mode step never settles (215% to 456% of its peak left between 600 us and 800 us).

Magic adds 0.095 fF/um2 between the plates of every MIM unit for the metal4 over the top plate, on top of the kit's model. The top plate lies between metal4 and the bottom plate, so this is most likely counted twice. It raises CM1 and CM2 by about 5% in the extracted netlist. In the core with the swapped CM1 plates, removing it from a copy of the netlist moved the worst margin at ss_1v62_0C and 1 Mohm by 2.8 deg.

## Phase margin on the extracted core

The first drawn core (CM1 30 pF with its bottom plate on z, RZ 770 kohm) missed the row at ss_1v62_0C and 1 Mohm with 53.5 deg, against 81 deg on the schematic. We reran that case with copies of the extracted netlist in which single loads were scaled (set as `extracted` in a scratch configuration):

| Share of the 245 fF from z to VSS kept | Worst pfet loop margin |
|---|---|
| 0 | 81.4 deg |
| 10% | 71.6 deg |
| 50% | 56.1 deg |
| 100% | 53.5 deg |

The bottom plate cannot be made smaller than the capacitor, and a shield under it would only move the load to another node. With the plates of CM1 swapped, the 245 fF sits on n1, and the pfet loop gave 55.9 deg at ss_1v62_0C. Removing only the n1 to VSS capacitors in a copy restored 81.4 deg, while removing the wiring on the gate, R1, R2 and the mirror node moved it by 3 deg. The OFA schematics were then changed (CM1 40 pF, CM2 3 pF, RZ 385 kohm, later a 40/8 input pair and then a 96/6 mirror load with 20/6 second-stage inputs, doc/notes/ofa.md), and the script follows them, which gives the margins above.

## Failures on the way

- **Generator width per finger.** The first pass device came out with ten fingers of 100 um, because the generator's w is the width of one finger. The block now takes the schematic's total width and divides it by the fingers.
- **Stripe pitch of the pfets.** The finger pitch was worked out from the size of a trial device, and the generator's n-well around a pfet made it too large by 0.36 um over the number of fingers, so the extended stripes missed the contacts (Magic: metal1 spacing and width). The trial devices are now drawn without the well.
- **Alternating gate contacts of K1.** For L under 0.26 um and several fingers the generator puts the poly contacts alternately above and below the device, where they met the stripes. K1 (0.25 um) is drawn with min_allc 0, which keeps all contacts on top. At 0.54 um pitch the poly pads still keep their 0.21 um spacing.
- **No via from a strap down to metal1.** The first version of the via stack only stepped upwards, so the straps of the upper row were not joined to their columns (LVS: open pfet drains). The stack now works in both directions.
- **Stale cells.** A second run loaded the .mag files of the first from build/layout and placed every block again, 0.5 um away (thousands of DRC errors). The script deletes the old cells before it draws.
- **Resistor columns shorted in metal4.** The capacitor row's metal4 columns were 1 um wide at a pitch of 0.7 um, which joined VSS and R1 at the resistor. They are now 0.6 um wide, and the resistor's columns are 1.4 um apart.
- **Metal3 pad over a column of another net.** The via stack of a metal4 column lands on its track with a metal3 pad, and one of them sat on the metal3 column of E2 from the chopper (LVS: E2 shorted to VSS). The capacitor row's nets took the upper tracks, and the script checks the clearance of every column.
- **Metal3 area and spacing.** Short metal3 columns fell under the 0.24 um2 area rule (met3.6). The first fix extended both ends by 0.45 um, which brought a VSS column within 0.27 um of the pad of R2 above its track. Only the end at the device is extended now.
- **Cuts lost off the grid.** Block coordinates fell on 2.5 nm, so some via1 pads came out 0.255 um high and Magic wrote no cut for them (LVS: the tails of the input pairs were open). Every pad is now centred on the 5 nm grid and the block geometry is rounded to it.
- **N-well spacing at the axis.** The wells of the two mirrored centre devices were 0.67 um apart (nwell.2a). The gap at the axis is now 1.6 um.
- **Dummies apart from the pair.** The first core drew each half of an input pair and each dummy as a block with its own guard ring and columns, so the dummies stood several microns outside the pair's outer fingers, beyond two rings, and did not give those fingers the neighbours that the inner ones have. The pair and its dummies are now one array of fingers in one ring (array_block).
