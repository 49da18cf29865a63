v {xschem version=3.4.5 file_version=1.2
* Resistorless beta-multiplier reference with start-up.
* W, L, nf and mult of the named instances are stamped from blocks/tsense/sizing.json
* by python3 -m hyatherm.schematic stamp; edit the topology here, the sizes there.
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -150 -720 0 1 {name=l1 lab=vdd}
C {iopin.sym} -150 -20 0 1 {name=l2 lab=vss}
C {opin.sym} -150 -340 0 1 {name=l3 lab=iout}
C {opin.sym} -150 -480 0 1 {name=l52 lab=vpg}
C {opin.sym} -150 -420 0 1 {name=l53 lab=vng}
C {lab_pin.sym} 240 -600 0 1 {name=l4 sig_type=std_logic lab=p1_1}
C {lab_pin.sym} 240 -520 0 1 {name=l5 sig_type=std_logic lab=p1}
C {lab_pin.sym} 480 -600 0 1 {name=l6 sig_type=std_logic lab=p2_1}
C {lab_pin.sym} 480 -520 0 1 {name=l7 sig_type=std_logic lab=p2}
C {lab_pin.sym} 720 -600 0 1 {name=l8 sig_type=std_logic lab=p3_1}
C {lab_pin.sym} 720 -520 0 1 {name=l9 sig_type=std_logic lab=p3}
C {lab_pin.sym} 960 -600 0 1 {name=l10 sig_type=std_logic lab=px_1}
C {lab_pin.sym} 960 -520 0 1 {name=l11 sig_type=std_logic lab=px}
C {lab_wire.sym} 580 -340 0 1 {name=l12 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 240 -120 0 1 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 480 -120 0 1 {name=l14 sig_type=std_logic lab=n2}
C {lab_pin.sym} 570 -40 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -120 0 0 {name=l16 sig_type=std_logic lab=no}
C {lab_wire.sym} 340 -250 0 1 {name=l17 sig_type=std_logic lab=vng}
C {lab_wire.sym} 480 0 0 1 {name=l18 sig_type=std_logic lab=s}
C {lab_pin.sym} 480 100 0 0 {name=l19 sig_type=std_logic lab=n3_1}
C {lab_pin.sym} 480 180 0 0 {name=l20 sig_type=std_logic lab=n3_2}
C {lab_pin.sym} 480 260 0 0 {name=l21 sig_type=std_logic lab=n3_3}
C {lab_pin.sym} 480 340 0 0 {name=l22 sig_type=std_logic lab=n3_4}
C {lab_pin.sym} 480 420 0 0 {name=l23 sig_type=std_logic lab=n3_5}
C {lab_pin.sym} 480 500 0 0 {name=l24 sig_type=std_logic lab=n3_6}
C {lab_pin.sym} 480 580 0 0 {name=l25 sig_type=std_logic lab=n3_7}
C {lab_pin.sym} 390 690 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -120 0 1 {name=l27 sig_type=std_logic lab=n4_1}
C {lab_pin.sym} 720 -40 0 1 {name=l28 sig_type=std_logic lab=n4_2}
C {lab_pin.sym} 720 40 0 1 {name=l29 sig_type=std_logic lab=n4_3}
C {lab_pin.sym} 720 120 0 1 {name=l30 sig_type=std_logic lab=n4_4}
C {lab_pin.sym} 720 200 0 1 {name=l31 sig_type=std_logic lab=n4_5}
C {lab_pin.sym} 720 280 0 1 {name=l32 sig_type=std_logic lab=n4_6}
C {lab_pin.sym} 720 360 0 1 {name=l33 sig_type=std_logic lab=n4_7}
C {lab_pin.sym} 720 440 0 1 {name=l34 sig_type=std_logic lab=n4_8}
C {lab_pin.sym} 720 520 0 1 {name=l35 sig_type=std_logic lab=n4_9}
C {lab_pin.sym} 720 600 0 1 {name=l36 sig_type=std_logic lab=n4_10}
C {lab_pin.sym} 720 680 0 1 {name=l37 sig_type=std_logic lab=n4_11}
C {lab_pin.sym} 720 760 0 1 {name=l38 sig_type=std_logic lab=n4_12}
C {lab_pin.sym} 720 840 0 1 {name=l39 sig_type=std_logic lab=n4_13}
C {lab_pin.sym} 720 920 0 1 {name=l40 sig_type=std_logic lab=n4_14}
C {lab_pin.sym} 720 1000 0 1 {name=l41 sig_type=std_logic lab=n4_15}
C {lab_pin.sym} 810 1110 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 -340 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_wire.sym} 840 -310 0 1 {name=l44 sig_type=std_logic lab=vg}
C {lab_wire.sym} 1060 -400 0 1 {name=l45 sig_type=std_logic lab=x}
C {lab_pin.sym} 1270 -370 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1670 -370 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1670 -170 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1870 -220 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1470 -250 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1700 -270 0 1 {name=l51 sig_type=std_logic lab=xb}
T {PMOS mirror} 160 -800 0 0 0.4 0.4 {}
T {NMOS pair} 160 10 0 0 0.4 0.4 {}
T {output copy} -200 10 0 0 0.4 0.4 {}
T {Mn3, 8 segments} 320 730 0 0 0.4 0.4 {}
T {Mn4, 16 segments} 680 1170 0 0 0.4 0.4 {}
T {start-up} 1420 -520 0 0 0.4 0.4 {}
N -150 -720 240 -720 {}
N 240 -720 330 -720 {}
N 240 -720 240 -670 {}
N 330 -720 480 -720 {}
N 330 -720 330 -640 {}
N 480 -720 570 -720 {}
N 480 -720 480 -670 {}
N 570 -720 720 -720 {}
N 570 -720 570 -640 {}
N 720 -720 810 -720 {}
N 720 -720 720 -670 {}
N 810 -720 960 -720 {}
N 810 -720 810 -640 {}
N 960 -720 1050 -720 {}
N 960 -720 960 -670 {}
N 1050 -720 1050 -640 {}
N 180 -640 180 -560 {}
N 200 -640 180 -640 {}
N 240 -640 330 -640 {}
N 330 -640 330 -560 {}
N 420 -640 420 -560 {}
N 440 -640 420 -640 {}
N 480 -640 570 -640 {}
N 570 -640 570 -560 {}
N 660 -640 660 -560 {}
N 680 -640 660 -640 {}
N 720 -640 810 -640 {}
N 810 -640 810 -560 {}
N 900 -640 900 -560 {}
N 920 -640 900 -640 {}
N 960 -640 1050 -640 {}
N 1050 -640 1050 -560 {}
N 240 -610 240 -600 {}
N 480 -610 480 -600 {}
N 720 -610 720 -600 {}
N 960 -610 960 -600 {}
N 240 -600 240 -590 {}
N 480 -600 480 -590 {}
N 720 -600 720 -590 {}
N 960 -600 960 -590 {}
N 180 -560 180 -480 {}
N 200 -560 180 -560 {}
N 240 -560 330 -560 {}
N 330 -560 330 -480 {}
N 420 -560 420 -480 {}
N 440 -560 420 -560 {}
N 480 -560 570 -560 {}
N 570 -560 570 -480 {}
N 660 -560 660 -480 {}
N 680 -560 660 -560 {}
N 720 -560 810 -560 {}
N 810 -560 810 -480 {}
N 900 -560 900 -480 {}
N 920 -560 900 -560 {}
N 960 -560 1050 -560 {}
N 1050 -560 1050 -480 {}
N 240 -530 240 -520 {}
N 480 -530 480 -520 {}
N 720 -530 720 -520 {}
N 960 -530 960 -520 {}
N 240 -520 240 -510 {}
N 480 -520 480 -510 {}
N 720 -520 720 -510 {}
N 960 -520 960 -510 {}
N -150 -480 180 -480 {}
N 180 -480 180 -340 {}
N 200 -480 180 -480 {}
N 240 -480 330 -480 {}
N 420 -480 420 -340 {}
N 440 -480 420 -480 {}
N 480 -480 570 -480 {}
N 660 -480 660 -340 {}
N 680 -480 660 -480 {}
N 720 -480 810 -480 {}
N 900 -480 900 -440 {}
N 920 -480 900 -480 {}
N 960 -480 1050 -480 {}
N -150 -420 60 -420 {}
N 60 -420 60 -250 {}
N 240 -450 240 -250 {}
N 480 -450 480 -340 {}
N 720 -450 720 -310 {}
N 960 -450 960 -400 {}
N 900 -440 1780 -440 {}
N 900 -440 900 -340 {}
N 1780 -440 1780 -300 {}
N 960 -400 1060 -400 {}
N 960 -400 960 -370 {}
N 1060 -400 1120 -400 {}
N 1120 -400 1320 -400 {}
N 1120 -400 1120 -320 {}
N 1320 -400 1520 -400 {}
N 1320 -400 1320 -320 {}
N 1520 -400 1520 -320 {}
N 1180 -370 1270 -370 {}
N 1270 -370 1270 -320 {}
N 1380 -370 1470 -370 {}
N 1470 -370 1470 -320 {}
N 1580 -370 1670 -370 {}
N 1670 -370 1670 -320 {}
N 1180 -350 1180 -370 {}
N 1380 -350 1380 -370 {}
N 1580 -350 1580 -370 {}
N 0 -340 -150 -340 {}
N 180 -340 420 -340 {}
N 420 -340 480 -340 {}
N 480 -340 580 -340 {}
N 480 -340 480 -190 {}
N 580 -340 660 -340 {}
N 660 -340 900 -340 {}
N 900 -340 920 -340 {}
N 960 -340 1050 -340 {}
N 1120 -320 1140 -320 {}
N 1270 -320 1180 -320 {}
N 1320 -320 1340 -320 {}
N 1380 -320 1470 -320 {}
N 1470 -320 1470 -270 {}
N 1520 -320 1520 -220 {}
N 1540 -320 1520 -320 {}
N 1670 -320 1580 -320 {}
N 720 -310 720 -210 {}
N 840 -310 720 -310 {}
N 960 -310 840 -310 {}
N 1180 -290 1180 -250 {}
N 1380 -290 1380 -270 {}
N 1580 -290 1580 -270 {}
N 1380 -270 1470 -270 {}
N 1470 -270 1470 -250 {}
N 1580 -270 1700 -270 {}
N 1580 -270 1580 -250 {}
N 1700 -270 1740 -270 {}
N 1870 -270 1780 -270 {}
N 60 -250 180 -250 {}
N 180 -250 240 -250 {}
N 180 -250 180 -160 {}
N 240 -250 340 -250 {}
N 240 -250 240 -190 {}
N 340 -250 420 -250 {}
N 420 -250 1180 -250 {}
N 420 -250 420 -160 {}
N 1780 -240 1780 -220 {}
N 1540 -220 1520 -220 {}
N 1670 -220 1580 -220 {}
N 1780 -220 1870 -220 {}
N 1870 -220 1870 -270 {}
N 660 -210 660 -160 {}
N 720 -210 660 -210 {}
N 720 -210 720 -190 {}
N 0 -190 0 -340 {}
N 1580 -190 1580 -170 {}
N 1580 -170 1670 -170 {}
N 1670 -170 1670 -220 {}
N -90 -160 -90 -80 {}
N 0 -160 -90 -160 {}
N 40 -160 60 -160 {}
N 60 -160 60 -250 {}
N 180 -160 180 -80 {}
N 200 -160 180 -160 {}
N 240 -160 330 -160 {}
N 330 -160 330 -80 {}
N 420 -160 420 -80 {}
N 440 -160 420 -160 {}
N 480 -160 570 -160 {}
N 570 -160 570 -80 {}
N 660 -160 660 -80 {}
N 680 -160 660 -160 {}
N 720 -160 810 -160 {}
N 810 -160 810 -80 {}
N 0 -130 0 -120 {}
N 240 -130 240 -120 {}
N 480 -130 480 -120 {}
N 720 -130 720 -120 {}
N 0 -120 0 -110 {}
N 240 -120 240 -110 {}
N 480 -120 480 -110 {}
N 720 -120 720 -110 {}
N -90 -80 -90 -20 {}
N 0 -80 -90 -80 {}
N 40 -80 60 -80 {}
N 60 -80 60 -160 {}
N 200 -80 180 -80 {}
N 240 -80 330 -80 {}
N 330 -80 330 -20 {}
N 440 -80 420 -80 {}
N 480 -80 570 -80 {}
N 570 -80 570 -40 {}
N 660 -80 660 0 {}
N 680 -80 660 -80 {}
N 720 -80 810 -80 {}
N 810 -80 810 0 {}
N 0 -50 0 -20 {}
N 240 -50 240 -20 {}
N 480 -50 480 0 {}
N 720 -50 720 -40 {}
N 720 -40 720 -30 {}
N -150 -20 -90 -20 {}
N -90 -20 0 -20 {}
N 0 -20 240 -20 {}
N 240 -20 330 -20 {}
N 480 0 480 30 {}
N 660 0 660 60 {}
N 680 0 660 0 {}
N 720 0 810 0 {}
N 810 0 810 80 {}
N 720 30 720 40 {}
N 720 40 720 50 {}
N 390 60 390 140 {}
N 480 60 390 60 {}
N 520 60 540 60 {}
N 540 60 660 60 {}
N 540 60 540 140 {}
N 660 60 660 80 {}
N 660 80 660 160 {}
N 680 80 660 80 {}
N 720 80 810 80 {}
N 810 80 810 160 {}
N 480 90 480 100 {}
N 480 100 480 110 {}
N 720 110 720 120 {}
N 720 120 720 130 {}
N 390 140 390 220 {}
N 480 140 390 140 {}
N 520 140 540 140 {}
N 540 140 540 220 {}
N 660 160 660 240 {}
N 680 160 660 160 {}
N 720 160 810 160 {}
N 810 160 810 240 {}
N 480 170 480 180 {}
N 480 180 480 190 {}
N 720 190 720 200 {}
N 720 200 720 210 {}
N 390 220 390 300 {}
N 480 220 390 220 {}
N 520 220 540 220 {}
N 540 220 540 300 {}
N 660 240 660 320 {}
N 680 240 660 240 {}
N 720 240 810 240 {}
N 810 240 810 320 {}
N 480 250 480 260 {}
N 480 260 480 270 {}
N 720 270 720 280 {}
N 720 280 720 290 {}
N 390 300 390 380 {}
N 480 300 390 300 {}
N 520 300 540 300 {}
N 540 300 540 380 {}
N 660 320 660 400 {}
N 680 320 660 320 {}
N 720 320 810 320 {}
N 810 320 810 400 {}
N 480 330 480 340 {}
N 480 340 480 350 {}
N 720 350 720 360 {}
N 720 360 720 370 {}
N 390 380 390 460 {}
N 480 380 390 380 {}
N 520 380 540 380 {}
N 540 380 540 460 {}
N 660 400 660 480 {}
N 680 400 660 400 {}
N 720 400 810 400 {}
N 810 400 810 480 {}
N 480 410 480 420 {}
N 480 420 480 430 {}
N 720 430 720 440 {}
N 720 440 720 450 {}
N 390 460 390 540 {}
N 480 460 390 460 {}
N 520 460 540 460 {}
N 540 460 540 540 {}
N 660 480 660 560 {}
N 680 480 660 480 {}
N 720 480 810 480 {}
N 810 480 810 560 {}
N 480 490 480 500 {}
N 480 500 480 510 {}
N 720 510 720 520 {}
N 720 520 720 530 {}
N 390 540 390 620 {}
N 480 540 390 540 {}
N 520 540 540 540 {}
N 540 540 540 620 {}
N 660 560 660 640 {}
N 680 560 660 560 {}
N 720 560 810 560 {}
N 810 560 810 640 {}
N 480 570 480 580 {}
N 480 580 480 590 {}
N 720 590 720 600 {}
N 720 600 720 610 {}
N 390 620 390 670 {}
N 480 620 390 620 {}
N 520 620 540 620 {}
N 660 640 660 720 {}
N 680 640 660 640 {}
N 720 640 810 640 {}
N 810 640 810 720 {}
N 480 650 480 670 {}
N 390 670 390 690 {}
N 480 670 390 670 {}
N 720 670 720 680 {}
N 720 680 720 690 {}
N 660 720 660 800 {}
N 680 720 660 720 {}
N 720 720 810 720 {}
N 810 720 810 800 {}
N 720 750 720 760 {}
N 720 760 720 770 {}
N 660 800 660 880 {}
N 680 800 660 800 {}
N 720 800 810 800 {}
N 810 800 810 880 {}
N 720 830 720 840 {}
N 720 840 720 850 {}
N 660 880 660 960 {}
N 680 880 660 880 {}
N 720 880 810 880 {}
N 810 880 810 960 {}
N 720 910 720 920 {}
N 720 920 720 930 {}
N 660 960 660 1040 {}
N 680 960 660 960 {}
N 720 960 810 960 {}
N 810 960 810 1040 {}
N 720 990 720 1000 {}
N 720 1000 720 1010 {}
N 680 1040 660 1040 {}
N 720 1040 810 1040 {}
N 810 1040 810 1090 {}
N 720 1070 720 1090 {}
N 720 1090 810 1090 {}
N 810 1090 810 1110 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -640 0 0 {name=Mp1_1
L=20
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 220 -560 0 0 {name=Mp1_2
L=20
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 220 -480 0 0 {name=Mp1c
L=1
W=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 460 -640 0 0 {name=Mp2_1
L=20
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 460 -560 0 0 {name=Mp2_2
L=20
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 460 -480 0 0 {name=Mp2c
L=1
W=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -640 0 0 {name=Mp3_1
L=20
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -560 0 0 {name=Mp3_2
L=20
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -480 0 0 {name=Mp3c
L=1
W=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 940 -640 0 0 {name=Mpx_1
L=20
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 940 -560 0 0 {name=Mpx_2
L=20
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 940 -480 0 0 {name=Mpxc
L=1
W=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 220 -160 0 0 {name=Mn1c
L=2
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 220 -80 0 0 {name=Mn1
L=20
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 460 -160 0 0 {name=Mn2c
L=2
W=10
nf=1
mult=8
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 460 -80 0 0 {name=Mn2
L=20
W=4
nf=1
mult=8
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 20 -160 0 1 {name=Moutc
L=2
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 20 -80 0 1 {name=Mout
L=20
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 1 {name=Mn3_1
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 140 0 1 {name=Mn3_2
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 1 {name=Mn3_3
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 1 {name=Mn3_4
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 380 0 1 {name=Mn3_5
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 460 0 1 {name=Mn3_6
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 540 0 1 {name=Mn3_7
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 620 0 1 {name=Mn3_8
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 -160 0 0 {name=Mn4_1
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 -80 0 0 {name=Mn4_2
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mn4_3
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=Mn4_4
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=Mn4_5
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 240 0 0 {name=Mn4_6
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=Mn4_7
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=Mn4_8
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=Mn4_9
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 560 0 0 {name=Mn4_10
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=Mn4_11
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 720 0 0 {name=Mn4_12
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=Mn4_13
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 880 0 0 {name=Mn4_14
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=Mn4_15
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 1040 0 0 {name=Mn4_16
L=20
W=0.6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 940 -340 0 0 {name=Mnl
L=16
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -320 0 0 {name=Mkn
L=1
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -320 0 0 {name=Mc
L=4
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -320 0 0 {name=Mip
L=1
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -220 0 0 {name=Min
L=4
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -270 0 0 {name=Mkp
L=4
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
