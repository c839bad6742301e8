core_res resistor ratios

* Ports held at the core's operating point; each resistor's current is read at its own port
* Node lt would read as an operator in ngspice expressions, so the bench's nodes are named apart
xdut ref top a b n q s core_res
Vref ref 0 1.2
Vtop top 0 0.87
Vra a 0 0.67
Vlt b 0 0.69
Vnb n 0 0.67
Vqb q 0 0.615
Vss s 0 0
* Tight tolerances: the row resolves parts per million of a ratio
.option reltol=1e-7 abstol=1e-16 vntol=1e-10

.control
op
let rt = (v(ref) - v(top)) / (-i(Vref))
let rb = (v(top) - v(s)) / i(Vss)
let r2a = (v(top) - v(a)) / i(Vra)
let r2b = (v(top) - v(b)) / i(Vlt)
let r1 = (v(n) - v(q)) / i(Vqb)
* Ratios against the designed unit counts
let r2b_r2a = r2b / r2a
let r2b_r1 = r2b / r1
let rt_rb = rt / rb
let e1 = abs(r2b_r2a / (18 / 20.25) - 1)
let e2 = abs(r2b_r1 / (18 / 5) - 1)
let e3 = abs(rt_rb / (8 / 52) - 1)
let ratio_error_pct = 100 * max(max(e1, e2), e3)
print r2b_r2a r2b_r1 rt_rb
print ratio_error_pct
.endc
.end
