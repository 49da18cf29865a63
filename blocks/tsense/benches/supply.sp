* tsense outputs against the supply
* The supply runs from 1.6 V to 2.0 V at 14.5 C, 27 C and 39.5 C; the outer two give the slope
* that turns the change of V_diff at 27 C into degrees.

Vs vdd 0 {vdd}
Vo iout 0 0.9
xdut vdd 0 vp vn iout tsense

* ON state of the reference
.nodeset v(xdut.vng)=0.45 v(xdut.vpg)={vdd-0.95} v(xdut.xref.vg)=0.8 v(xdut.xref.x)={vdd} v(xdut.xref.xb)=0

.control
set num_threads=1
dc vs 1.6 2.0 0.05 temp 14.5 39.5 12.5
wrdata supply.txt v(vp) v(vn)
.endc
.end
