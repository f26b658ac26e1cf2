v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
L 7 -120 50 -100 50 {}
L 7 -120 -50 -100 -50 {}
L 7 -120 -30 -100 -30 {}
L 7 -120 -10 -100 -10 {}
L 7 -120 10 -100 10 {}
L 7 100 0 120 0 {}
L 7 -120 70 -100 70 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=VCM dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=YP1 dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=YP2 dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=YN1 dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=YN2 dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=W dir=out}
B 5 -122.5 67.5 -117.5 72.5 {name=IBIAS dir=in}
T {VDD} 5 -78 0 0 0.2 0.2 {}
T {VSS} 5 62 0 0 0.2 0.2 {}
T {VCM} -95 44 0 0 0.2 0.2 {}
T {YP1} -95 -56 0 0 0.2 0.2 {}
T {YP2} -95 -36 0 0 0.2 0.2 {}
T {YN1} -95 -16 0 0 0.2 0.2 {}
T {YN2} -95 4 0 0 0.2 0.2 {}
T {W} 95 -6 0 1 0.2 0.2 {}
T {IBIAS} -95 64 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -95 0 0 0.2 0.2 {}
