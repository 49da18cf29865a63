* Delta-VBE of the 1:8 PNP array against temperature
* The centre emitter takes iemit and the eight outer emitters iemit together, so their current densities
* differ by 8. iemit sits where the unit's ideality is least, between recombination base current below it and
* high injection above it; the ideality of one unit is swept over the same span (hyatherm.benches.ideality).

.param iemit=1u
Icentre 0 e1 {iemit}
Iouter 0 e8 {iemit}
xdut e1 e8 0 0 prim_pnp8

.control
set num_threads=1
dc temp -40 85 12.5
wrdata dvbe.txt v(e1) v(e8)
.endc
.end
