* A cell that calls a subcircuit nobody defines
.subckt amp a b vss
XM1 a b vss vss nmos w=2u l=1u
XU1 a b vss mystery
.ends amp
