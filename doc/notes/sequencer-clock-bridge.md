# Sequencer clock counted extra edges

The first whole-circuit run at tt_1v80_27C (benches/function.sp, Rx = 50 kohm, schematic) showed the STROBE falls of the sensor phase one and then two clock cycles early. The RTL had seen rising clock edges that the CLK pin never had.

The adc_bridge between the clock buffer and the RTL had an unknown band between 0.4 VDD and 0.6 VDD. When a time step of the analog solver landed inside the buffer's 100 ps edge, the bridge gave 0 to x and then x to 1, and Verilog takes each of them as a rising edge. It happened only when the analog part forced small steps near a clock edge, so a run with behavioural stand-ins for the IA did not show it.

The bridge now has a single threshold at VDD/2 and no unknown band. The rerun of the same bench gives every STROBE fall at exactly 64 cycles from the one before, and the ratio error moved from 0.063% to 0.022%.
