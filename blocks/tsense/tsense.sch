v {xschem version=3.4.5 file_version=1.2
* Temperature sensor with a CTAT and a PTAT subthreshold core, biased from the tsense_ref reference.
* W, L, nf and mult of the named instances are stamped from the cores part of blocks/tsense/sizing.json.
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -900 0 1 {name=l1 lab=vdd}
C {iopin.sym} -200 400 0 1 {name=l2 lab=vss}
C {opin.sym} 1490 60 0 0 {name=l3 lab=vp}
C {opin.sym} 850 -300 0 0 {name=l4 lab=vn}
C {opin.sym} 140 -260 0 0 {name=l5 lab=iout}
C {lab_pin.sym} 400 -780 0 1 {name=l6 sig_type=std_logic lab=p4_1}
C {lab_pin.sym} 400 -700 0 1 {name=l7 sig_type=std_logic lab=p4}
C {lab_pin.sym} 700 -780 0 1 {name=l8 sig_type=std_logic lab=p5_1}
C {lab_pin.sym} 700 -700 0 1 {name=l9 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1100 -780 0 1 {name=l10 sig_type=std_logic lab=pr_1}
C {lab_pin.sym} 1100 -700 0 1 {name=l11 sig_type=std_logic lab=pr}
C {lab_wire.sym} 250 -590 0 1 {name=l12 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 460 -240 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 350 -140 0 1 {name=l14 sig_type=std_logic lab=xn}
C {lab_pin.sym} 490 -100 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 50 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_wire.sym} 550 -60 0 1 {name=l17 sig_type=std_logic lab=midn}
C {lab_pin.sym} 790 -100 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_wire.sym} 950 20 0 1 {name=l19 sig_type=std_logic lab=xp}
C {lab_wire.sym} 1170 -60 0 1 {name=l20 sig_type=std_logic lab=midp}
C {lab_pin.sym} 1220 150 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 290 0 1 {name=l22 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1340 290 0 1 {name=l23 sig_type=std_logic lab=n6}
C {lab_wire.sym} 300 190 0 1 {name=l24 sig_type=std_logic lab=vng}
C {lab_pin.sym} 1100 -500 0 1 {name=l25 sig_type=std_logic lab=hv_1}
C {lab_pin.sym} 1100 -420 0 1 {name=l26 sig_type=std_logic lab=hv_2}
C {lab_pin.sym} 1100 -340 0 1 {name=l27 sig_type=std_logic lab=hv_3}
C {lab_pin.sym} 1100 -240 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1280 -620 0 1 {name=l29 sig_type=std_logic lab=rg}
C {lab_pin.sym} 1400 -800 0 1 {name=l30 sig_type=std_logic lab=nat_1}
C {lab_pin.sym} 1400 -720 0 1 {name=l31 sig_type=std_logic lab=nat_2}
C {lab_pin.sym} 1400 -640 0 1 {name=l32 sig_type=std_logic lab=nat_3}
C {lab_pin.sym} 1400 -560 0 1 {name=l33 sig_type=std_logic lab=nat_4}
C {lab_pin.sym} 1400 -480 0 1 {name=l34 sig_type=std_logic lab=nat_5}
C {lab_pin.sym} 1400 -400 0 1 {name=l35 sig_type=std_logic lab=nat_6}
C {lab_pin.sym} 1400 -320 0 1 {name=l36 sig_type=std_logic lab=nat_7}
C {lab_pin.sym} 1680 -880 0 1 {name=l37 sig_type=std_logic lab=nat_9}
C {lab_pin.sym} 1680 -800 0 1 {name=l38 sig_type=std_logic lab=nat_10}
C {lab_pin.sym} 1680 -720 0 1 {name=l39 sig_type=std_logic lab=nat_11}
C {lab_pin.sym} 1680 -640 0 1 {name=l40 sig_type=std_logic lab=nat_12}
C {lab_pin.sym} 1680 -560 0 1 {name=l41 sig_type=std_logic lab=nat_13}
C {lab_pin.sym} 1680 -480 0 1 {name=l42 sig_type=std_logic lab=nat_14}
C {lab_pin.sym} 1680 -400 0 1 {name=l43 sig_type=std_logic lab=nat_15}
C {lab_wire.sym} 1630 -980 0 1 {name=l44 sig_type=std_logic lab=nat_8}
C {lab_pin.sym} 1490 -880 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 -320 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1040 -160 0 1 {name=l47 sig_type=std_logic lab=rail}
T {CTAT core} 300 100 0 0 0.4 0.4 {}
T {PTAT core} 900 440 0 0 0.4 0.4 {}
T {rail} 1000 -1000 0 0 0.4 0.4 {}
N -200 -900 0 -900 {}
N -200 400 0 400 {}
N 0 -900 0 -380 {}
N 0 -900 400 -900 {}
N 0 -220 0 400 {}
N 0 400 1000 400 {}
N 100 -340 140 -340 {}
N 100 -300 220 -300 {}
N 100 -260 140 -260 {}
N 140 -590 140 -340 {}
N 140 -590 250 -590 {}
N 220 -300 220 190 {}
N 220 190 300 190 {}
N 250 -590 340 -590 {}
N 300 190 940 190 {}
N 340 -820 340 -740 {}
N 340 -820 360 -820 {}
N 340 -740 340 -660 {}
N 340 -740 360 -740 {}
N 340 -660 340 -590 {}
N 340 -660 360 -660 {}
N 340 -590 640 -590 {}
N 340 -140 340 -100 {}
N 340 -140 350 -140 {}
N 340 -100 340 -20 {}
N 340 -100 360 -100 {}
N 340 -20 360 -20 {}
N 350 -140 400 -140 {}
N 400 -900 400 -850 {}
N 400 -900 490 -900 {}
N 400 -820 490 -820 {}
N 400 -790 400 -780 {}
N 400 -780 400 -770 {}
N 400 -740 490 -740 {}
N 400 -710 400 -700 {}
N 400 -700 400 -690 {}
N 400 -660 490 -660 {}
N 400 -630 400 -180 {}
N 400 -180 400 -140 {}
N 400 -180 550 -180 {}
N 400 -140 400 -130 {}
N 400 -100 490 -100 {}
N 400 -70 400 -60 {}
N 400 -60 400 -50 {}
N 400 -60 550 -60 {}
N 400 -20 490 -20 {}
N 400 10 400 50 {}
N 400 50 490 50 {}
N 460 -240 550 -240 {}
N 490 -900 490 -820 {}
N 490 -900 550 -900 {}
N 490 -820 490 -740 {}
N 490 -740 490 -660 {}
N 490 -20 490 50 {}
N 550 -900 550 -270 {}
N 550 -900 700 -900 {}
N 550 -210 550 -180 {}
N 550 -60 700 -60 {}
N 590 -240 700 -240 {}
N 640 -820 640 -740 {}
N 640 -820 660 -820 {}
N 640 -740 640 -660 {}
N 640 -740 660 -740 {}
N 640 -660 640 -590 {}
N 640 -660 660 -660 {}
N 640 -590 1040 -590 {}
N 640 -140 640 -100 {}
N 640 -140 700 -140 {}
N 640 -100 660 -100 {}
N 700 -900 700 -850 {}
N 700 -900 790 -900 {}
N 700 -820 790 -820 {}
N 700 -790 700 -780 {}
N 700 -780 700 -770 {}
N 700 -740 790 -740 {}
N 700 -710 700 -700 {}
N 700 -700 700 -690 {}
N 700 -660 790 -660 {}
N 700 -630 700 -300 {}
N 700 -300 700 -240 {}
N 700 -300 850 -300 {}
N 700 -240 700 -140 {}
N 700 -140 700 -130 {}
N 700 -100 790 -100 {}
N 700 -70 700 -60 {}
N 790 -900 790 -820 {}
N 790 -900 1100 -900 {}
N 790 -820 790 -740 {}
N 790 -740 790 -660 {}
N 940 -100 940 -20 {}
N 940 -100 960 -100 {}
N 940 -20 940 20 {}
N 940 -20 960 -20 {}
N 940 20 950 20 {}
N 940 190 940 250 {}
N 940 190 1280 190 {}
N 940 250 940 330 {}
N 940 250 960 250 {}
N 940 330 960 330 {}
N 950 20 1000 20 {}
N 1000 -160 1000 -130 {}
N 1000 -160 1040 -160 {}
N 1000 -100 1130 -100 {}
N 1000 -70 1000 -60 {}
N 1000 -60 1000 -50 {}
N 1000 -60 1170 -60 {}
N 1000 -20 1130 -20 {}
N 1000 10 1000 20 {}
N 1000 20 1000 40 {}
N 1000 40 1000 220 {}
N 1000 40 1220 40 {}
N 1000 250 1090 250 {}
N 1000 280 1000 290 {}
N 1000 290 1000 300 {}
N 1000 330 1090 330 {}
N 1000 360 1000 400 {}
N 1000 400 1090 400 {}
N 1040 -820 1040 -740 {}
N 1040 -820 1060 -820 {}
N 1040 -740 1040 -660 {}
N 1040 -740 1060 -740 {}
N 1040 -660 1040 -590 {}
N 1040 -660 1060 -660 {}
N 1040 -540 1040 -460 {}
N 1040 -540 1060 -540 {}
N 1040 -460 1040 -380 {}
N 1040 -460 1060 -460 {}
N 1040 -380 1040 -300 {}
N 1040 -380 1060 -380 {}
N 1040 -300 1040 -240 {}
N 1040 -300 1060 -300 {}
N 1040 -240 1100 -240 {}
N 1040 -160 1130 -160 {}
N 1090 250 1090 330 {}
N 1090 330 1090 400 {}
N 1090 400 1340 400 {}
N 1100 -900 1100 -850 {}
N 1100 -900 1190 -900 {}
N 1100 -820 1190 -820 {}
N 1100 -790 1100 -780 {}
N 1100 -780 1100 -770 {}
N 1100 -740 1190 -740 {}
N 1100 -710 1100 -700 {}
N 1100 -700 1100 -690 {}
N 1100 -660 1190 -660 {}
N 1100 -630 1100 -620 {}
N 1100 -620 1100 -570 {}
N 1100 -620 1220 -620 {}
N 1100 -540 1220 -540 {}
N 1100 -510 1100 -500 {}
N 1100 -500 1100 -490 {}
N 1100 -460 1220 -460 {}
N 1100 -430 1100 -420 {}
N 1100 -420 1100 -410 {}
N 1100 -380 1220 -380 {}
N 1100 -350 1100 -340 {}
N 1100 -340 1100 -330 {}
N 1100 -300 1220 -300 {}
N 1100 -270 1100 -240 {}
N 1130 -160 1130 -100 {}
N 1130 -160 1430 -160 {}
N 1130 -100 1130 -20 {}
N 1130 -20 1130 100 {}
N 1130 100 1220 100 {}
N 1170 -60 1340 -60 {}
N 1190 -900 1190 -820 {}
N 1190 -900 1400 -900 {}
N 1190 -820 1190 -740 {}
N 1190 -740 1190 -660 {}
N 1220 -620 1220 -540 {}
N 1220 -620 1280 -620 {}
N 1220 -540 1220 -460 {}
N 1220 -460 1220 -380 {}
N 1220 -380 1220 -300 {}
N 1220 40 1220 70 {}
N 1220 130 1220 150 {}
N 1260 100 1340 100 {}
N 1280 -620 1340 -620 {}
N 1280 -20 1280 20 {}
N 1280 -20 1300 -20 {}
N 1280 20 1340 20 {}
N 1280 190 1280 250 {}
N 1280 250 1280 330 {}
N 1280 250 1300 250 {}
N 1280 330 1300 330 {}
N 1340 -840 1340 -760 {}
N 1340 -840 1360 -840 {}
N 1340 -760 1340 -680 {}
N 1340 -760 1360 -760 {}
N 1340 -680 1340 -620 {}
N 1340 -680 1360 -680 {}
N 1340 -620 1340 -600 {}
N 1340 -600 1340 -520 {}
N 1340 -600 1360 -600 {}
N 1340 -520 1340 -440 {}
N 1340 -520 1360 -520 {}
N 1340 -440 1340 -360 {}
N 1340 -440 1360 -440 {}
N 1340 -360 1340 -280 {}
N 1340 -360 1360 -360 {}
N 1340 -280 1340 -190 {}
N 1340 -280 1360 -280 {}
N 1340 -190 1620 -190 {}
N 1340 -60 1340 -50 {}
N 1340 -20 1430 -20 {}
N 1340 10 1340 20 {}
N 1340 20 1340 60 {}
N 1340 60 1340 100 {}
N 1340 60 1490 60 {}
N 1340 100 1340 220 {}
N 1340 250 1430 250 {}
N 1340 280 1340 290 {}
N 1340 290 1340 300 {}
N 1340 330 1430 330 {}
N 1340 360 1340 400 {}
N 1340 400 1430 400 {}
N 1400 -900 1400 -870 {}
N 1400 -840 1490 -840 {}
N 1400 -810 1400 -800 {}
N 1400 -800 1400 -790 {}
N 1400 -760 1490 -760 {}
N 1400 -730 1400 -720 {}
N 1400 -720 1400 -710 {}
N 1400 -680 1490 -680 {}
N 1400 -650 1400 -640 {}
N 1400 -640 1400 -630 {}
N 1400 -600 1490 -600 {}
N 1400 -570 1400 -560 {}
N 1400 -560 1400 -550 {}
N 1400 -520 1490 -520 {}
N 1400 -490 1400 -480 {}
N 1400 -480 1400 -470 {}
N 1400 -440 1490 -440 {}
N 1400 -410 1400 -400 {}
N 1400 -400 1400 -390 {}
N 1400 -360 1490 -360 {}
N 1400 -330 1400 -320 {}
N 1400 -320 1400 -310 {}
N 1400 -280 1490 -280 {}
N 1400 -250 1400 -220 {}
N 1400 -220 1560 -220 {}
N 1430 -160 1430 -20 {}
N 1430 -160 1680 -160 {}
N 1430 250 1430 330 {}
N 1430 330 1430 400 {}
N 1490 -880 1490 -840 {}
N 1490 -840 1490 -760 {}
N 1490 -760 1490 -680 {}
N 1490 -680 1490 -600 {}
N 1490 -600 1490 -520 {}
N 1490 -520 1490 -440 {}
N 1490 -440 1490 -360 {}
N 1490 -360 1490 -280 {}
N 1560 -980 1560 -220 {}
N 1560 -980 1630 -980 {}
N 1620 -920 1620 -840 {}
N 1620 -920 1640 -920 {}
N 1620 -840 1620 -760 {}
N 1620 -840 1640 -840 {}
N 1620 -760 1620 -680 {}
N 1620 -760 1640 -760 {}
N 1620 -680 1620 -600 {}
N 1620 -680 1640 -680 {}
N 1620 -600 1620 -520 {}
N 1620 -600 1640 -600 {}
N 1620 -520 1620 -440 {}
N 1620 -520 1640 -520 {}
N 1620 -440 1620 -360 {}
N 1620 -440 1640 -440 {}
N 1620 -360 1620 -190 {}
N 1620 -360 1640 -360 {}
N 1630 -980 1680 -980 {}
N 1680 -980 1680 -950 {}
N 1680 -920 1770 -920 {}
N 1680 -890 1680 -880 {}
N 1680 -880 1680 -870 {}
N 1680 -840 1770 -840 {}
N 1680 -810 1680 -800 {}
N 1680 -800 1680 -790 {}
N 1680 -760 1770 -760 {}
N 1680 -730 1680 -720 {}
N 1680 -720 1680 -710 {}
N 1680 -680 1770 -680 {}
N 1680 -650 1680 -640 {}
N 1680 -640 1680 -630 {}
N 1680 -600 1770 -600 {}
N 1680 -570 1680 -560 {}
N 1680 -560 1680 -550 {}
N 1680 -520 1770 -520 {}
N 1680 -490 1680 -480 {}
N 1680 -480 1680 -470 {}
N 1680 -440 1770 -440 {}
N 1680 -410 1680 -400 {}
N 1680 -400 1680 -390 {}
N 1680 -360 1770 -360 {}
N 1680 -330 1680 -160 {}
N 1770 -920 1770 -840 {}
N 1770 -840 1770 -760 {}
N 1770 -760 1770 -680 {}
N 1770 -680 1770 -600 {}
N 1770 -600 1770 -520 {}
N 1770 -520 1770 -440 {}
N 1770 -440 1770 -360 {}
N 1770 -360 1770 -320 {}
C {tsense/tsense_ref.sym} 0 -300 0 0 {name=xref}
C {sky130_fd_pr/pfet_01v8.sym} 380 -820 0 0 {name=Mp4_1
L=20
W=3.29
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 380 -740 0 0 {name=Mp4_2
L=20
W=3.29
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 380 -660 0 0 {name=Mp4c
L=1
W=10.96
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 680 -820 0 0 {name=Mp5_1
L=20
W=3.29
nf=1
mult=7
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 680 -740 0 0 {name=Mp5_2
L=20
W=3.29
nf=1
mult=7
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 680 -660 0 0 {name=Mp5c
L=1
W=10.96
nf=1
mult=7
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -820 0 0 {name=Mpr_1
L=20
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -740 0 0 {name=Mpr_2
L=20
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -660 0 0 {name=Mprc
L=1
W=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 570 -240 0 1 {name=Mna
L=1
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 380 -100 0 0 {name=Mnb
L=4
W=7.2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 380 -20 0 0 {name=Mnc
L=8
W=2.11
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 -100 0 0 {name=Mnd
L=4
W=3.51
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 980 -100 0 0 {name=Mpc
L=8
W=0.87
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 980 -20 0 0 {name=Mpb
L=4
W=4.77
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -20 0 0 {name=Mpd
L=4
W=3.98
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 1 {name=Mpa
L=1
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 980 250 0 0 {name=Mn5c
L=2
W=1.34
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 980 330 0 0 {name=Mn5
L=20
W=0.54
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1320 250 0 0 {name=Mn6c
L=2
W=1.34
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1320 330 0 0 {name=Mn6
L=20
W=0.54
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 -540 0 0 {name=Mhv_1
L=8
W=0.55
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 -460 0 0 {name=Mhv_2
L=8
W=0.55
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 -380 0 0 {name=Mhv_3
L=8
W=0.55
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 -300 0 0 {name=Mhv_4
L=8
W=0.55
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1380 -840 0 0 {name=Mnat_1
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1380 -760 0 0 {name=Mnat_2
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1380 -680 0 0 {name=Mnat_3
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1380 -600 0 0 {name=Mnat_4
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1380 -520 0 0 {name=Mnat_5
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1380 -440 0 0 {name=Mnat_6
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1380 -360 0 0 {name=Mnat_7
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1380 -280 0 0 {name=Mnat_8
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1660 -920 0 0 {name=Mnat_9
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1660 -840 0 0 {name=Mnat_10
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1660 -760 0 0 {name=Mnat_11
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1660 -680 0 0 {name=Mnat_12
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1660 -600 0 0 {name=Mnat_13
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1660 -520 0 0 {name=Mnat_14
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1660 -440 0 0 {name=Mnat_15
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1660 -360 0 0 {name=Mnat_16
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
