* a netlist with no subcircuit
Cw0 a vss 1f
