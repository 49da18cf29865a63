// Model file whose V_P polynomial has a garbled constant term
`include "disciplines.vams"

module tsense(vdd, vss, vp, vn, iout);
inout vdd, vss, vp, vn, iout;
electrical vdd, vss, vp, vn, iout;

parameter real vp_0 = 0.3x15;
parameter real vp_t = 0.00267751128828;
endmodule
