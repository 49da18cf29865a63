* tsense operating point
* The iout pin is held at 0.9 V, where the ADC's mirror holds it.

Vs vdd 0 {vdd}
Vo iout 0 0.9
xdut vdd 0 vp vn iout tsense

* ON state of the reference
.nodeset v(xdut.vng)=0.45 v(xdut.vpg)={vdd-0.95} v(xdut.xref.vg)=0.8 v(xdut.xref.x)={vdd} v(xdut.xref.xb)=0

.control
set num_threads=1
op
let idd = -i(vs) * 1e9
let iout = -i(vo) * 1e9
let vp = v(vp)
let vn = v(vn)
print idd iout vp vn
.endc
.end
