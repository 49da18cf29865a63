* tsense_ref reference current against the supply
* The iout pin is held at 0.9 V, so only the supply moves the copy.

Vs vdd 0 {vdd}
Vo iout 0 0.9
xdut vdd 0 iout vpg vng tsense_ref

* ON state for both analyses
.nodeset v(vng)=0.45 v(vpg)={vdd-0.95} v(xdut.vg)=0.8 v(xdut.x)={vdd} v(xdut.xb)=0

.control
set num_threads=1

* Reference copy at the corner's supply
option reltol=1e-5
op
let current = -i(vo)
wrdata iref_op.txt current

* Supply from 1.6 V to 2.0 V
dc vs 1.6 2.0 0.1
let current = -i(vo)
wrdata iref_line.txt current
.endc
.end
