* Board around the front end: supply, VEX, IBIAS, clock and the pin loads.
* The deck adds Rref, C1 to C3 and the sensor. G is the bench ground.

* SUPPLY AND REFERENCES
.param vex=0.1
vsup sup 0 {vdd}
rsup sup vdd 0.5
cdec vdd 0 100n
vvex vexs 0 {vex}
rvex vexs vex 10k
vbsup bsup 0 3.3
iib bsup ibias 500n
rib bsup ibias 100meg

* CLOCK, RESET, TEST
vclk clks 0 pulse(0 {vdd} 1u 5n 5n {0.5/32768-5n} {1/32768})
rclk clks clk 50
vrst rsts 0 pwl(0 0 {trel} 0 {trel+100n} {vdd})
rrst rsts rst_n 1k
vtest tests 0 {test_level}
rtest tests test 1k

* PIN AND BOARD CAPACITANCE
cp_rref1 rref1 0 5p
cp_rref2 rref2 0 5p
cp_bp bp 0 5p
cp_bn bn 0 5p
cp_e1 e1 0 5p
cp_e2 e2 0 5p
cp_sensep sensep 0 5p
cp_sensen sensen 0 5p
cp_vex vex 0 5p
cp_ibias ibias 0 5p
cp_clk clk 0 2p
cl_outp outp 0 5p
cl_outn outn 0 5p
cl_strobe strobe 0 2p
cl_chop chop 0 2p
cl_phase1 phase1 0 2p
cl_phase0 phase0 0 2p

xfe vdd 0 vex ibias clk rst_n test rref1 rref2 bp bn e1 e2 sensep sensen
+ outp outn strobe phase1 phase0 chop julion_fe
