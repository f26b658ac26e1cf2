v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
spice_sym_def="* bdpair_p_n3_d12x3_sh is appended from build/prims by xschem/netlist.tcl"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -90 120 -90 {}
L 4 -120 90 120 90 {}
L 4 -120 -90 -120 90 {}
L 4 120 -90 120 90 {}
L 7 120 -70 140 -70 {}
L 7 120 -50 140 -50 {}
L 7 120 -30 140 -30 {}
L 7 120 -10 140 -10 {}
L 7 120 10 140 10 {}
L 7 120 30 140 30 {}
L 7 120 50 140 50 {}
L 7 120 70 140 70 {}
L 7 -140 -70 -120 -70 {}
L 7 -140 -50 -120 -50 {}
L 7 -140 -30 -120 -30 {}
L 7 -140 -10 -120 -10 {}
L 7 -140 10 -120 10 {}
L 7 -140 30 -120 30 {}
L 7 -140 50 -120 50 {}
L 7 -140 70 -120 70 {}
L 7 0 90 0 110 {}
B 5 137.5 -72.5 142.5 -67.5 {name=DA dir=inout}
B 5 137.5 -52.5 142.5 -47.5 {name=GA dir=inout}
B 5 137.5 -32.5 142.5 -27.5 {name=KA dir=inout}
B 5 137.5 -12.5 142.5 -7.5 {name=SA dir=inout}
B 5 137.5 7.5 142.5 12.5 {name=DB dir=inout}
B 5 137.5 27.5 142.5 32.5 {name=GB dir=inout}
B 5 137.5 47.5 142.5 52.5 {name=KB dir=inout}
B 5 137.5 67.5 142.5 72.5 {name=SB dir=inout}
B 5 -142.5 -72.5 -137.5 -67.5 {name=IA1 dir=inout}
B 5 -142.5 -52.5 -137.5 -47.5 {name=IA2 dir=inout}
B 5 -142.5 -32.5 -137.5 -27.5 {name=IA3 dir=inout}
B 5 -142.5 -12.5 -137.5 -7.5 {name=IB1 dir=inout}
B 5 -142.5 7.5 -137.5 12.5 {name=IB2 dir=inout}
B 5 -142.5 27.5 -137.5 32.5 {name=IB3 dir=inout}
B 5 -142.5 47.5 -137.5 52.5 {name=BA dir=inout}
B 5 -142.5 67.5 -137.5 72.5 {name=BB dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=RING dir=inout}
T {DA} 115 -74 0 1 0.2 0.2 {}
T {GA} 115 -54 0 1 0.2 0.2 {}
T {KA} 115 -34 0 1 0.2 0.2 {}
T {SA} 115 -14 0 1 0.2 0.2 {}
T {DB} 115 6 0 1 0.2 0.2 {}
T {GB} 115 26 0 1 0.2 0.2 {}
T {KB} 115 46 0 1 0.2 0.2 {}
T {SB} 115 66 0 1 0.2 0.2 {}
T {IA1} -115 -74 0 0 0.2 0.2 {}
T {IA2} -115 -54 0 0 0.2 0.2 {}
T {IA3} -115 -34 0 0 0.2 0.2 {}
T {IB1} -115 -14 0 0 0.2 0.2 {}
T {IB2} -115 6 0 0 0.2 0.2 {}
T {IB3} -115 26 0 0 0.2 0.2 {}
T {BA} -115 46 0 0 0.2 0.2 {}
T {BB} -115 66 0 0 0.2 0.2 {}
T {RING} 0 70 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -85 0 0 0.25 0.25 {hcenter=true}
