* Board values for the three-signal calibration
.csparam rx_ohm={rx}
.csparam rref_ohm={rref}
.control
echo "board rx_ohm $&rx_ohm rref_ohm $&rref_ohm"
.endc
