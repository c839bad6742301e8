* No subcircuit at all
XM1 a b vss vss nmos w=2u l=1u
