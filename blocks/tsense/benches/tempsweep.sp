* tsense outputs against temperature
* The iout pin is held at 0.9 V, where the ADC's mirror holds it.

Vs vdd 0 {vdd}
Vo iout 0 0.9
xdut vdd 0 vp vn iout tsense

* ON state of the reference
.nodeset v(xdut.vng)=0.45 v(xdut.vpg)={vdd-0.95} v(xdut.xref.vg)=0.8 v(xdut.xref.x)={vdd} v(xdut.xref.xb)=0

.control
set num_threads=1
dc temp -40 85 12.5
let idd = -i(vs)
let iout = -i(vo)
wrdata tempsweep.txt v(vp) v(vn) idd iout
.endc
.end
