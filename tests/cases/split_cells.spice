* Two cells of kit devices and one that calls them
.subckt amp a b vss
XM1 a b vss vss nmos w=2u
+ l=1u
XM2 b b vss vss nmos w = 2u l=1u mm_ok=1
XR1 a b vss rpoly l=4u
XC1 a vss cwire c=1f
.ends amp
.subckt bias a vss
XM1 a a vss vss nmos w=1u l=1u
XR1 a vss vss rpoly l=2u
.ends bias
.subckt top a b vss
xamp a b vss amp
xbias a vss bias
.ends top
