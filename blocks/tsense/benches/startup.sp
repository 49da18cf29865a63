* tsense start-up from a supply ramp and from the zero-current state
* One instance is run three times so that the ON point and both start-ups share one mismatch sample.
* ramp = 0 holds the supply at {vdd}, ramp = 1 ramps it from 0 V in 100 us.
* The iout pin is held at 0.9 V, where the ADC's mirror holds it.
.param ramp=0

Vs vdd 0 PWL(0 {vdd*(1-ramp)} 100u {vdd})
Vo iout 0 0.9
xdut vdd 0 vp vn iout tsense

* Zero-current state at the start of each transient
* With the supply at 0 V these values are the DC solution anyway, so the ramp run starts from it unchanged.
.ic v(xdut.vng)=0 v(xdut.vpg)={vdd*(1-ramp)} v(xdut.xref.vg)=0

* ON state for the operating point
* The .ic values override these in both transients, and x and xb settle to the same solution with or without them.
.nodeset v(xdut.vng)=0.45 v(xdut.vpg)={vdd-0.95} v(xdut.xref.vg)=0.8 v(xdut.xref.x)={vdd} v(xdut.xref.xb)=0

* Use Gear integration, because the trapezoidal rule leaves the iout current of the ramp run ringing by a few
* percent from step to step after the ramp's corner, while every node voltage has settled.
.option method=gear

.control
set num_threads=1

* ON point
* Tighten reltol for the operating point only, because at the default it can sit 0.07 % off the settled
* transient, which settle_err would count. reset restores the deck's options for the transients.
option reltol=1e-5
op
let ion = -i(vo)
let vdiff = v(vp) - v(vn)
wrdata startup_on.txt ion vdiff

* Supply ramp
alterparam ramp=1
reset
tran 2u 10m
let current = -i(vo)
let vdiff = v(vp) - v(vn)
wrdata startup_ramp.txt current vdiff

* Supply held, reference released
alterparam ramp=0
reset
tran 2u 10m
let current = -i(vo)
let vdiff = v(vp) - v(vn)
wrdata startup_held.txt current vdiff
.endc
.end
