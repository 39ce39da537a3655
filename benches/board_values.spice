* Board values for the three-signal calibration
.csparam rx_ohm={rx}
.csparam rref_ohm={rref}
.csparam vex_v={vex}
.control
echo "board rx_ohm $&rx_ohm rref_ohm $&rref_ohm vex_v $&vex_v"
.endc
