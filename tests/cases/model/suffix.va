// Model file whose output resistance carries a SPICE suffix, which Verilog-A reads otherwise
parameter real vp_0 = 0.315411885385;
parameter real rp = 22.2M from (0:inf);
