v {xschem version=3.4.5 file_version=1.2
* Symbol of the sensor block tsense. Its pins stand in the order of the subckt: vdd vss vp vn iout.
* iout sinks a copy of the reference current and must be held near 0.9 V from outside.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=vp dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=vn dir=out}
B 5 97.5 37.5 102.5 42.5 {name=iout dir=out}
T {vdd} -10 -55 0 0 0.2 0.2 {}
T {vss} -10 43 0 0 0.2 0.2 {}
T {vp} 75 -44 0 1 0.2 0.2 {}
T {vn} 75 -4 0 1 0.2 0.2 {}
T {iout} 75 36 0 1 0.2 0.2 {}
T {@symname} -75 -15 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
