npn_array effective ideality of the 1 : 8 pair

* Array at the core's branch currents
xdut qa qb 0 npn_array
Vsupply supply 0 {vdd}
Ia supply qa 5u
Ib supply qb 5u

* Simulation temperature as a node
Btemp tsim 0 V=temper

.option method=gear reltol=1e-4
.control
op
let vt = 1.380649e-23 * (v(tsim) + 273.15) / 1.602176634e-19
let dvbe_mv = (v(qa) - v(qb)) * 1000
let dvbe_ideality = (v(qa) - v(qb)) / (vt * ln(8))
print dvbe_ideality
print dvbe_mv
.endc
.end
