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
C {iopin.sym} -300 -500 0 0 {name=p100 lab=vdd}
C {iopin.sym} -300 -460 0 0 {name=p101 lab=vss}
C {iopin.sym} -300 -420 0 0 {name=p102 lab=iout}
T {PMOS mirror} -20 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mp1
L=10
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -370 0 1 {name=p1 sig_type=std_logic lab=vng}
C {lab_pin.sym} -20 -400 0 0 {name=p2 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 20 -430 0 1 {name=p3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=p4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 -400 0 0 {name=Mp2
L=10
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 -370 0 1 {name=p5 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 140 -400 0 0 {name=p6 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 180 -430 0 1 {name=p7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -400 0 1 {name=p8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 -400 0 0 {name=Mp3
L=10
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 -370 0 1 {name=p9 sig_type=std_logic lab=vg}
C {lab_pin.sym} 300 -400 0 0 {name=p10 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 340 -430 0 1 {name=p11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -400 0 1 {name=p12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 -400 0 0 {name=Mpx
L=10
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 -370 0 1 {name=p13 sig_type=std_logic lab=x}
C {lab_pin.sym} 460 -400 0 0 {name=p14 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 500 -430 0 1 {name=p15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -400 0 1 {name=p16 sig_type=std_logic lab=vdd}
T {start-up} 660 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=Mk1
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -370 0 1 {name=p17 sig_type=std_logic lab=vng}
C {lab_pin.sym} 680 -400 0 0 {name=p18 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 -430 0 1 {name=p19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -400 0 1 {name=p20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 -400 0 0 {name=Mk2
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 -370 0 1 {name=p21 sig_type=std_logic lab=vg}
C {lab_pin.sym} 840 -400 0 0 {name=p22 sig_type=std_logic lab=x}
C {lab_pin.sym} 880 -430 0 1 {name=p23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -400 0 1 {name=p24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -160 0 0 {name=Mnl
L=16
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -190 0 1 {name=p25 sig_type=std_logic lab=x}
C {lab_pin.sym} 680 -160 0 0 {name=p26 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 720 -130 0 1 {name=p27 sig_type=std_logic lab=vg}
C {lab_pin.sym} 720 -160 0 1 {name=p28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 -160 0 0 {name=Mc
L=4
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 -190 0 1 {name=p901 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -160 0 0 {name=p902 sig_type=std_logic lab=x}
C {lab_pin.sym} 880 -130 0 1 {name=p903 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -160 0 1 {name=p904 sig_type=std_logic lab=vss}
T {core pair and output copy} -20 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mn1
L=1
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=p29 sig_type=std_logic lab=vng}
C {lab_pin.sym} -20 0 0 0 {name=p30 sig_type=std_logic lab=vng}
C {lab_pin.sym} 20 30 0 1 {name=p31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=Mn2
L=1
W=1
nf=1
mult=8
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 -30 0 1 {name=p33 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 140 0 0 0 {name=p34 sig_type=std_logic lab=vng}
C {lab_pin.sym} 180 30 0 1 {name=p35 sig_type=std_logic lab=s}
C {lab_pin.sym} 180 0 0 1 {name=p36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=Mout
L=1
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 1 {name=p37 sig_type=std_logic lab=iout}
C {lab_pin.sym} 300 0 0 0 {name=p38 sig_type=std_logic lab=vng}
C {lab_pin.sym} 340 30 0 1 {name=p39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=p40 sig_type=std_logic lab=vss}
T {Mn3: 8 segments} 1080 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=Mn3_1
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -30 0 1 {name=p41 sig_type=std_logic lab=s}
C {lab_pin.sym} 1080 0 0 0 {name=p42 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1120 30 0 1 {name=p43 sig_type=std_logic lab=n3_1}
C {lab_pin.sym} 1120 0 0 1 {name=p44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=Mn3_2
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 70 0 1 {name=p45 sig_type=std_logic lab=n3_1}
C {lab_pin.sym} 1080 100 0 0 {name=p46 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1120 130 0 1 {name=p47 sig_type=std_logic lab=n3_2}
C {lab_pin.sym} 1120 100 0 1 {name=p48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=Mn3_3
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 170 0 1 {name=p49 sig_type=std_logic lab=n3_2}
C {lab_pin.sym} 1080 200 0 0 {name=p50 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1120 230 0 1 {name=p51 sig_type=std_logic lab=n3_3}
C {lab_pin.sym} 1120 200 0 1 {name=p52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=Mn3_4
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 270 0 1 {name=p53 sig_type=std_logic lab=n3_3}
C {lab_pin.sym} 1080 300 0 0 {name=p54 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1120 330 0 1 {name=p55 sig_type=std_logic lab=n3_4}
C {lab_pin.sym} 1120 300 0 1 {name=p56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=Mn3_5
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 370 0 1 {name=p57 sig_type=std_logic lab=n3_4}
C {lab_pin.sym} 1080 400 0 0 {name=p58 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1120 430 0 1 {name=p59 sig_type=std_logic lab=n3_5}
C {lab_pin.sym} 1120 400 0 1 {name=p60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=Mn3_6
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 470 0 1 {name=p61 sig_type=std_logic lab=n3_5}
C {lab_pin.sym} 1080 500 0 0 {name=p62 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1120 530 0 1 {name=p63 sig_type=std_logic lab=n3_6}
C {lab_pin.sym} 1120 500 0 1 {name=p64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=Mn3_7
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 570 0 1 {name=p65 sig_type=std_logic lab=n3_6}
C {lab_pin.sym} 1080 600 0 0 {name=p66 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1120 630 0 1 {name=p67 sig_type=std_logic lab=n3_7}
C {lab_pin.sym} 1120 600 0 1 {name=p68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=Mn3_8
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 670 0 1 {name=p69 sig_type=std_logic lab=n3_7}
C {lab_pin.sym} 1080 700 0 0 {name=p70 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1120 730 0 1 {name=p71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 700 0 1 {name=p72 sig_type=std_logic lab=vss}
T {Mn4: 16 segments} 1380 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Mn4_1
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=p73 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1380 0 0 0 {name=p74 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1420 30 0 1 {name=p75 sig_type=std_logic lab=n4_1}
C {lab_pin.sym} 1420 0 0 1 {name=p76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=Mn4_2
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 70 0 1 {name=p77 sig_type=std_logic lab=n4_1}
C {lab_pin.sym} 1380 100 0 0 {name=p78 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1420 130 0 1 {name=p79 sig_type=std_logic lab=n4_2}
C {lab_pin.sym} 1420 100 0 1 {name=p80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=Mn4_3
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 1 {name=p81 sig_type=std_logic lab=n4_2}
C {lab_pin.sym} 1380 200 0 0 {name=p82 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1420 230 0 1 {name=p83 sig_type=std_logic lab=n4_3}
C {lab_pin.sym} 1420 200 0 1 {name=p84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=Mn4_4
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 270 0 1 {name=p85 sig_type=std_logic lab=n4_3}
C {lab_pin.sym} 1380 300 0 0 {name=p86 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1420 330 0 1 {name=p87 sig_type=std_logic lab=n4_4}
C {lab_pin.sym} 1420 300 0 1 {name=p88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=Mn4_5
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 370 0 1 {name=p89 sig_type=std_logic lab=n4_4}
C {lab_pin.sym} 1380 400 0 0 {name=p90 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1420 430 0 1 {name=p91 sig_type=std_logic lab=n4_5}
C {lab_pin.sym} 1420 400 0 1 {name=p92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=Mn4_6
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 470 0 1 {name=p93 sig_type=std_logic lab=n4_5}
C {lab_pin.sym} 1380 500 0 0 {name=p94 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1420 530 0 1 {name=p95 sig_type=std_logic lab=n4_6}
C {lab_pin.sym} 1420 500 0 1 {name=p96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=Mn4_7
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 570 0 1 {name=p97 sig_type=std_logic lab=n4_6}
C {lab_pin.sym} 1380 600 0 0 {name=p98 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1420 630 0 1 {name=p99 sig_type=std_logic lab=n4_7}
C {lab_pin.sym} 1420 600 0 1 {name=p100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=Mn4_8
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 670 0 1 {name=p101 sig_type=std_logic lab=n4_7}
C {lab_pin.sym} 1380 700 0 0 {name=p102 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1420 730 0 1 {name=p103 sig_type=std_logic lab=n4_8}
C {lab_pin.sym} 1420 700 0 1 {name=p104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=Mn4_9
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 -30 0 1 {name=p105 sig_type=std_logic lab=n4_8}
C {lab_pin.sym} 1540 0 0 0 {name=p106 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1580 30 0 1 {name=p107 sig_type=std_logic lab=n4_9}
C {lab_pin.sym} 1580 0 0 1 {name=p108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 100 0 0 {name=Mn4_10
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 70 0 1 {name=p109 sig_type=std_logic lab=n4_9}
C {lab_pin.sym} 1540 100 0 0 {name=p110 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1580 130 0 1 {name=p111 sig_type=std_logic lab=n4_10}
C {lab_pin.sym} 1580 100 0 1 {name=p112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=Mn4_11
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 170 0 1 {name=p113 sig_type=std_logic lab=n4_10}
C {lab_pin.sym} 1540 200 0 0 {name=p114 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1580 230 0 1 {name=p115 sig_type=std_logic lab=n4_11}
C {lab_pin.sym} 1580 200 0 1 {name=p116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=Mn4_12
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 270 0 1 {name=p117 sig_type=std_logic lab=n4_11}
C {lab_pin.sym} 1540 300 0 0 {name=p118 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1580 330 0 1 {name=p119 sig_type=std_logic lab=n4_12}
C {lab_pin.sym} 1580 300 0 1 {name=p120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=Mn4_13
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 370 0 1 {name=p121 sig_type=std_logic lab=n4_12}
C {lab_pin.sym} 1540 400 0 0 {name=p122 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1580 430 0 1 {name=p123 sig_type=std_logic lab=n4_13}
C {lab_pin.sym} 1580 400 0 1 {name=p124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 500 0 0 {name=Mn4_14
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 470 0 1 {name=p125 sig_type=std_logic lab=n4_13}
C {lab_pin.sym} 1540 500 0 0 {name=p126 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1580 530 0 1 {name=p127 sig_type=std_logic lab=n4_14}
C {lab_pin.sym} 1580 500 0 1 {name=p128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=Mn4_15
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 570 0 1 {name=p129 sig_type=std_logic lab=n4_14}
C {lab_pin.sym} 1540 600 0 0 {name=p130 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1580 630 0 1 {name=p131 sig_type=std_logic lab=n4_15}
C {lab_pin.sym} 1580 600 0 1 {name=p132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 700 0 0 {name=Mn4_16
L=20
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 670 0 1 {name=p133 sig_type=std_logic lab=n4_15}
C {lab_pin.sym} 1540 700 0 0 {name=p134 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1580 730 0 1 {name=p135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 700 0 1 {name=p136 sig_type=std_logic lab=vss}
