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
C {lab_pin.sym} 1400 -780 0 1 {name=l30 sig_type=std_logic lab=nat_1}
C {lab_pin.sym} 1400 -700 0 1 {name=l31 sig_type=std_logic lab=nat_2}
C {lab_pin.sym} 1400 -620 0 1 {name=l32 sig_type=std_logic lab=nat_3}
C {lab_pin.sym} 1400 -540 0 1 {name=l33 sig_type=std_logic lab=nat_4}
C {lab_pin.sym} 1400 -460 0 1 {name=l34 sig_type=std_logic lab=nat_5}
C {lab_pin.sym} 1400 -380 0 1 {name=l35 sig_type=std_logic lab=nat_6}
C {lab_pin.sym} 1400 -300 0 1 {name=l36 sig_type=std_logic lab=nat_7}
C {lab_pin.sym} 1490 -220 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1040 -160 0 1 {name=l38 sig_type=std_logic lab=rail}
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
N 1130 -160 1400 -160 {}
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
N 1340 -820 1340 -740 {}
N 1340 -820 1360 -820 {}
N 1340 -740 1340 -660 {}
N 1340 -740 1360 -740 {}
N 1340 -660 1340 -620 {}
N 1340 -660 1360 -660 {}
N 1340 -620 1340 -580 {}
N 1340 -580 1340 -500 {}
N 1340 -580 1360 -580 {}
N 1340 -500 1340 -420 {}
N 1340 -500 1360 -500 {}
N 1340 -420 1340 -340 {}
N 1340 -420 1360 -420 {}
N 1340 -340 1340 -260 {}
N 1340 -340 1360 -340 {}
N 1340 -260 1360 -260 {}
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
N 1400 -900 1400 -850 {}
N 1400 -820 1490 -820 {}
N 1400 -790 1400 -780 {}
N 1400 -780 1400 -770 {}
N 1400 -740 1490 -740 {}
N 1400 -710 1400 -700 {}
N 1400 -700 1400 -690 {}
N 1400 -660 1490 -660 {}
N 1400 -630 1400 -620 {}
N 1400 -620 1400 -610 {}
N 1400 -580 1490 -580 {}
N 1400 -550 1400 -540 {}
N 1400 -540 1400 -530 {}
N 1400 -500 1490 -500 {}
N 1400 -470 1400 -460 {}
N 1400 -460 1400 -450 {}
N 1400 -420 1490 -420 {}
N 1400 -390 1400 -380 {}
N 1400 -380 1400 -370 {}
N 1400 -340 1490 -340 {}
N 1400 -310 1400 -300 {}
N 1400 -300 1400 -290 {}
N 1400 -260 1490 -260 {}
N 1400 -230 1400 -160 {}
N 1400 -160 1430 -160 {}
N 1430 -160 1430 -20 {}
N 1430 250 1430 330 {}
N 1430 330 1430 400 {}
N 1490 -820 1490 -740 {}
N 1490 -740 1490 -660 {}
N 1490 -660 1490 -580 {}
N 1490 -580 1490 -500 {}
N 1490 -500 1490 -420 {}
N 1490 -420 1490 -340 {}
N 1490 -340 1490 -260 {}
N 1490 -260 1490 -220 {}
C {tsense/tsense_ref.sym} 0 -300 0 0 {name=xref}
C {sky130_fd_pr/pfet_01v8.sym} 380 -820 0 0 {name=Mp4_1
L=20
W=1.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 380 -740 0 0 {name=Mp4_2
L=20
W=1.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 380 -660 0 0 {name=Mp4c
L=1
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 680 -820 0 0 {name=Mp5_1
L=20
W=1.5
nf=1
mult=8
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 680 -740 0 0 {name=Mp5_2
L=20
W=1.5
nf=1
mult=8
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 680 -660 0 0 {name=Mp5c
L=1
W=5
nf=1
mult=8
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
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 380 -20 0 0 {name=Mnc
L=8
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 -100 0 0 {name=Mnd
L=4
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 980 -100 0 0 {name=Mpc
L=8
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 980 -20 0 0 {name=Mpb
L=4
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -20 0 0 {name=Mpd
L=4
W=4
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
W=1.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 980 330 0 0 {name=Mn5
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1320 250 0 0 {name=Mn6c
L=2
W=1.25
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1320 330 0 0 {name=Mn6
L=20
W=0.5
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
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1380 -820 0 0 {name=Mnat_1
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1380 -740 0 0 {name=Mnat_2
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1380 -660 0 0 {name=Mnat_3
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1380 -580 0 0 {name=Mnat_4
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1380 -500 0 0 {name=Mnat_5
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1380 -420 0 0 {name=Mnat_6
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1380 -340 0 0 {name=Mnat_7
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1380 -260 0 0 {name=Mnat_8
L=0.5
W=10
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
