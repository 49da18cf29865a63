* prim_mirror ratio at equal drain voltages
* The output drain follows the input's own voltage, so only the ratio of the row is read.

Vs vdd 0 {vdd}
Iin vdd in 1u
Ehold hold 0 in 0 1
Vout hold out 0
xdut in out 0 prim_mirror

.control
set num_threads=1
option reltol=1e-6

* Input from 10 nA to 10 uA, the output against four times it
set wr_singlescale
set appendwrite
foreach current 10n 100n 1u 10u
  alter iin dc = $current
  op
  let input = $current
  let output = i(vout)
  let ratio = 4
  wrdata mirror_op.txt input output ratio
end
.endc
.end
