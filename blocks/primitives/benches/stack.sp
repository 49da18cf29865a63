* prim_stack against one device of the summed length
* Four segments of L 5 um are read against one nfet_01v8 of L 20 um at the same bias.

Vs vdd 0 {vdd}
Vg g 0 0.6
Vd d 0 0.9
Vdr dref 0 0.9
xdut d g 0 prim_stack
Xref dref g 0 0 sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 m=1

.control
set num_threads=1
option reltol=1e-6
set wr_singlescale
dc vg 0.3 1.8 0.1
let stacked = -i(vd)
let single = -i(vdr)
wrdata stack_dc.txt stacked single

* Read the ratio in weak inversion (0.5 V) and in strong inversion (1.2 V)
let ratio_weak = stacked[2] / single[2]
let ratio_strong = stacked[9] / single[9]
print ratio_weak ratio_strong
.endc
.end
