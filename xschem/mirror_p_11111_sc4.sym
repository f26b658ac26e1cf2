v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
spice_sym_def="* mirror_p_11111_sc4 is appended from build/prims by xschem/netlist.tcl"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
L 7 -120 -10 -100 -10 {}
L 7 100 -30 120 -30 {}
L 7 100 -10 120 -10 {}
L 7 100 10 120 10 {}
L 7 100 30 120 30 {}
L 7 -120 -30 -100 -30 {}
L 7 -20 -80 -20 -60 {}
L 7 20 -80 20 -60 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=D0 dir=inout}
B 5 117.5 -32.5 122.5 -27.5 {name=D1 dir=inout}
B 5 117.5 -12.5 122.5 -7.5 {name=D2 dir=inout}
B 5 117.5 7.5 122.5 12.5 {name=D3 dir=inout}
B 5 117.5 27.5 122.5 32.5 {name=D4 dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=G dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=S dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=WELL dir=inout}
T {D0} -95 -14 0 0 0.2 0.2 {}
T {D1} 95 -34 0 1 0.2 0.2 {}
T {D2} 95 -14 0 1 0.2 0.2 {}
T {D3} 95 6 0 1 0.2 0.2 {}
T {D4} 95 26 0 1 0.2 0.2 {}
T {G} -95 -34 0 0 0.2 0.2 {}
T {S} -20 -56 0 0 0.2 0.2 {hcenter=true}
T {WELL} 20 -56 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 20 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -75 0 0 0.2 0.2 {}
