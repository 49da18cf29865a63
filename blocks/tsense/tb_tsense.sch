v {xschem version=3.4.5 file_version=1.2
* Testbench of the sensor block tsense at its operating point: 1.8 V supply, iout held at 0.9 V.
* It holds no models and no analysis, which the test that simulates it adds with the extracted block.
}
G {}
K {}
V {}
S {}
E {}
T {Supply 1.8 V, iout held at 0.9 V as by the ADC's mirror} -280 -240 0 0 0.4 0.4 {}
T {Models, the extracted block, the nodeset and the .op come from tests/test_views.py} -280 -200 0 0 0.3 0.3 {}
N -200 -120 -200 -30 {lab=vdd}
N -200 -120 0 -120 {lab=vdd}
N 0 -120 0 -80 {lab=vdd}
N -200 30 -200 160 {lab=0}
N -200 160 0 160 {lab=0}
N 0 80 0 160 {lab=0}
N 0 160 240 160 {lab=0}
N 240 130 240 160 {lab=0}
N 100 40 240 40 {lab=iout}
N 240 40 240 70 {lab=iout}
N 100 -40 180 -40 {lab=vp}
N 100 0 180 0 {lab=vn}
C {tsense/tsense.sym} 0 0 0 0 {name=xdut}
C {vsource.sym} -200 0 0 0 {name=Vs value=1.8 savecurrent=false}
C {vsource.sym} 240 100 0 0 {name=Vo value=0.9 savecurrent=false}
C {gnd.sym} 0 160 0 0 {name=l1 lab=0}
C {lab_pin.sym} -100 -120 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -40 0 1 {name=l3 sig_type=std_logic lab=vp}
C {lab_pin.sym} 180 0 0 1 {name=l4 sig_type=std_logic lab=vn}
C {lab_pin.sym} 240 40 0 1 {name=l5 sig_type=std_logic lab=iout}
