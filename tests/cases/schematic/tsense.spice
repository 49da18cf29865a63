* Connectivity contract of tsense: every device with its drain, gate, source and bulk
.subckt tsense vdd vss vp vn iout
xref vdd vss iout vpg vng tsense_ref
XMp4_1 p4_1 vpg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMp4_2 p4 vpg p4_1 vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMp4c xn vpg p4 vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMp5_1 p5_1 vpg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMp5_2 p5 vpg p5_1 vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMp5c vn vpg p5 vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMna vdd vn xn vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMnb xn xn midn vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMnc midn xn vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMnd vn vn midn vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMn5 n5 vng vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMn5c xp vng n5 vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMn6 n6 vng vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMn6c vp vng n6 vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMpa vss vp xp rail sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMpb xp xp midp rail sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMpc midp xp rail rail sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMpd vp vp midp rail sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMpr_1 pr_1 vpg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMpr_2 pr vpg pr_1 vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMprc rg vpg pr vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMhv_1 hv_1 vss rg rg sky130_fd_pr__pfet_01v8_hvt L=1 W=1 nf=1 mult=1 m=1
XMhv_2 hv_2 vss hv_1 rg sky130_fd_pr__pfet_01v8_hvt L=1 W=1 nf=1 mult=1 m=1
XMhv_3 hv_3 vss hv_2 rg sky130_fd_pr__pfet_01v8_hvt L=1 W=1 nf=1 mult=1 m=1
XMhv_4 vss vss hv_3 rg sky130_fd_pr__pfet_01v8_hvt L=1 W=1 nf=1 mult=1 m=1
XMnat_1 vdd rg nat_1 vss sky130_fd_pr__nfet_03v3_nvt L=1 W=1 nf=1 mult=1 m=1
XMnat_2 nat_1 rg nat_2 vss sky130_fd_pr__nfet_03v3_nvt L=1 W=1 nf=1 mult=1 m=1
XMnat_3 nat_2 rg nat_3 vss sky130_fd_pr__nfet_03v3_nvt L=1 W=1 nf=1 mult=1 m=1
XMnat_4 nat_3 rg nat_4 vss sky130_fd_pr__nfet_03v3_nvt L=1 W=1 nf=1 mult=1 m=1
XMnat_5 nat_4 rg nat_5 vss sky130_fd_pr__nfet_03v3_nvt L=1 W=1 nf=1 mult=1 m=1
XMnat_6 nat_5 rg nat_6 vss sky130_fd_pr__nfet_03v3_nvt L=1 W=1 nf=1 mult=1 m=1
XMnat_7 nat_6 rg nat_7 vss sky130_fd_pr__nfet_03v3_nvt L=1 W=1 nf=1 mult=1 m=1
XMnat_8 nat_7 rg nat_8 vss sky130_fd_pr__nfet_03v3_nvt L=1 W=1 nf=1 mult=1 m=1
XMnat_9 nat_8 rg nat_9 vss sky130_fd_pr__nfet_03v3_nvt L=1 W=1 nf=1 mult=1 m=1
XMnat_10 nat_9 rg nat_10 vss sky130_fd_pr__nfet_03v3_nvt L=1 W=1 nf=1 mult=1 m=1
XMnat_11 nat_10 rg nat_11 vss sky130_fd_pr__nfet_03v3_nvt L=1 W=1 nf=1 mult=1 m=1
XMnat_12 nat_11 rg nat_12 vss sky130_fd_pr__nfet_03v3_nvt L=1 W=1 nf=1 mult=1 m=1
XMnat_13 nat_12 rg nat_13 vss sky130_fd_pr__nfet_03v3_nvt L=1 W=1 nf=1 mult=1 m=1
XMnat_14 nat_13 rg nat_14 vss sky130_fd_pr__nfet_03v3_nvt L=1 W=1 nf=1 mult=1 m=1
XMnat_15 nat_14 rg nat_15 vss sky130_fd_pr__nfet_03v3_nvt L=1 W=1 nf=1 mult=1 m=1
XMnat_16 nat_15 rg rail vss sky130_fd_pr__nfet_03v3_nvt L=1 W=1 nf=1 mult=1 m=1
.ends
