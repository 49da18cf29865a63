* prim_mim capacitance between its top and bottom plates
* AC current into the top plate at 1 MHz with the bottom plate grounded; hyatherm.benches.mim reads C = -Im(I) / (2 pi f).

Vtop top 0 dc {vdd} ac 1
xdut top 0 prim_mim

.control
set num_threads=1
set wr_singlescale
ac lin 1 1meg 1meg
let hertz = real(frequency)
let current_re = real(i(vtop))
let current_im = imag(i(vtop))
wrdata mim_ac.txt hertz current_re current_im
.endc
.end
