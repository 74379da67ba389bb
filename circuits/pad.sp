* Pad with its ESD capacitance
.subckt pad pad vss
Cpad pad vss {200e-15*cfactor}   $ pad and ESD, spread with the IP's capacitors
.ends pad
