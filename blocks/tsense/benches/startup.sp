* tsense_ref start-up from a supply ramp and from the zero-current state
* Three copies run side by side: xa sees a 100 us ramp from 0 V, so its DC start is every node at 0;
* xb has the supply held and its reference nodes forced to zero current for the DC start, then released;
* xc is forced to its ON state by .nodeset and gives the ON current.

Vsa vdda 0 PWL(0 0 100u {vdd})
Vsb vddb 0 {vdd}
Vsc vddc 0 {vdd}
Voa ia 0 0.9
Vob ib 0 0.9
Voc ic 0 0.9
xa vdda 0 ia tsense_ref
xb vddb 0 ib tsense_ref
xc vddc 0 ic tsense_ref

.ic v(xb.vng)=0 v(xb.vpg)={vdd} v(xb.vg)=0
.nodeset v(xc.vng)=0.45 v(xc.vpg)={vdd-0.95} v(xc.vg)=0.8 v(xc.x)={vdd}

* Use Gear integration, because the trapezoidal rule leaves the iout current of xa ringing by a few percent
* from step to step after the ramp's corner, while every node voltage has settled.
.option method=gear

.control
set num_threads=1
op
let ion = -i(voc)
wrdata startup_on.txt ion
tran 2u 10m
let iouta = -i(voa)
let ioutb = -i(vob)
wrdata startup_tran.txt iouta ioutb
.endc
.end
