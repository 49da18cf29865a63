* tsense with its second device cut off in the model's name, closed by .ends
.subckt tsense vdd vss vp vn iout
X0 vdd vpg xref_px_1 vdd sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=20
X1 p5_1 vpg p5 vdd sky130_fd_pr__pfet_
.ends
