.subckt tsense_ref vdd vss iout vpg vng
XMp1_1 p1_1 vpg vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=8 nf=1 mult=1 m=1
XMp1_2 p1 vpg p1_1 vdd sky130_fd_pr__pfet_01v8 L=20 W=8 nf=1 mult=1 m=1
XMp1c vng vpg p1 vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 mult=1 m=1
XMp2_1 p2_1 vpg vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=8 nf=1 mult=1 m=1
XMp2_2 p2 vpg p2_1 vdd sky130_fd_pr__pfet_01v8 L=20 W=8 nf=1 mult=1 m=1
XMp2c vpg vpg p2 vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 mult=1 m=1
XMp3_1 p3_1 vpg vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=8 nf=1 mult=1 m=1
XMp3_2 p3 vpg p3_1 vdd sky130_fd_pr__pfet_01v8 L=20 W=8 nf=1 mult=1 m=1
XMp3c vg vpg p3 vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 mult=1 m=1
XMpx_1 px_1 vpg vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=8 nf=1 mult=1 m=1
XMpx_2 px vpg px_1 vdd sky130_fd_pr__pfet_01v8 L=20 W=8 nf=1 mult=1 m=1
XMpxc x vpg px vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 mult=1 m=1
XMn1 n1 vng vss vss sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 mult=1 m=1
XMn1c vng vng n1 vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 mult=1 m=1
XMn2 n2 vng s vss sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 mult=8 m=8
XMn2c vpg vng n2 vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 mult=8 m=8
XMout no vng vss vss sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 mult=1 m=1
XMoutc iout vng no vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 mult=1 m=1
XMn3_1 s vg n3_1 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn3_2 n3_1 vg n3_2 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn3_3 n3_2 vg n3_3 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn3_4 n3_3 vg n3_4 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn3_5 n3_4 vg n3_5 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn3_6 n3_5 vg n3_6 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn3_7 n3_6 vg n3_7 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn3_8 n3_7 vg vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn4_1 vg vg n4_1 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn4_2 n4_1 vg n4_2 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn4_3 n4_2 vg n4_3 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn4_4 n4_3 vg n4_4 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn4_5 n4_4 vg n4_5 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn4_6 n4_5 vg n4_6 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn4_7 n4_6 vg n4_7 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn4_8 n4_7 vg n4_8 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn4_9 n4_8 vg n4_9 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn4_10 n4_9 vg n4_10 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn4_11 n4_10 vg n4_11 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn4_12 n4_11 vg n4_12 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn4_13 n4_12 vg n4_13 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn4_14 n4_13 vg n4_14 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn4_15 n4_14 vg n4_15 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMn4_16 n4_15 vg vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 mult=1 m=1
XMnl x vpg vg vss sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 mult=1 m=1
XMc vss x vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 mult=1 m=1
XMip xb x vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 mult=1 m=1
XMin xb x vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 mult=1 m=1
XMkp vpg xb vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 mult=1 m=1
XMkn vng x vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 mult=1 m=1
.ends
