* supply and the circuit
Vdd vdd 0 1.8
Xdut vdd 0 inp inn gardelta
