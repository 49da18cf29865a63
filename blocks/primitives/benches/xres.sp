* prim_xres resistance from a to b
* A small current keeps the body's voltage coefficients out of the reading (under 0.13 V across the chain).

Ia 0 a 1u
Vb b 0 0
Vs vss 0 0
xdut a b vss prim_xres

.control
set num_threads=1
op
let res = (v(a) - v(b)) / i(vb) / 1e3
print res
.endc
.end
