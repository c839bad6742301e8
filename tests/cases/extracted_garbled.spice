* extracted cell with a garbled capacitor
.subckt cell a vss
Cw0 a vss ten
.ends
