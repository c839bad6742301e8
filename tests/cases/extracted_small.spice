* small extracted cell with split nets
.subckt cell a b vss
X0 a__1 b rppd l=8.24u w=1u postsim=1
Rw0 a a__1 5.0
Cw0 a vss 10f
Cw1 vss a__1 2.5e-15
Cw2 a__1 b 1e-15
Cw3 a a__1 7f
+
C4 b vss 0.004p
.ends
