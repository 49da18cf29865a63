* prim_nring and prim_pring as an inverter
* Each ring ties the body of the one device inside it. The input runs past the supply, so any corner supply is covered.

Vs vdd 0 {vdd}
Vin in 0 0
xp in out vdd vdd prim_nring
xn in out 0 0 prim_pring

.control
set num_threads=1
dc vin 0 2.0 0.005
let supply = -i(vs)

* Read the switching point and the crossing current
meas dc vm when v(out)=v(in)
meas dc icross max supply
let icross_ua = icross * 1e6
print vm icross_ua
.endc
.end
