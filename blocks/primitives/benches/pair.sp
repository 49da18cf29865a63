* prim_pair offset under mismatch
* Both devices are diode-connected from equal currents, sources and bodies on vss.

.param ibias = 1u
Ia 0 da {ibias}
Ib 0 db {ibias}
xdut da db da db 0 0 prim_pair

.control
set num_threads=1
op
let offset = (v(da) - v(db)) * 1000
let vgs = v(da)
print offset vgs
.endc
.end
