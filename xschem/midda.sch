v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -1130 -500 0 0 0.4 0.4 {}
T {bulk-driven pair} -840 -500 0 0 0.4 0.4 {}
T {upper cross-coupled pair} -360 -500 0 0 0.4 0.4 {}
T {mirror to n1} 440 -500 0 0 0.4 0.4 {}
T {compensation} 1000 -250 0 0 0.4 0.4 {}
T {second stage} 1800 -500 0 0 0.4 0.4 {}
T {bias} -760 270 0 0 0.4 0.4 {}
T {lower diodes and cross-coupled pair} -160 270 0 0 0.4 0.4 {}
T {mirrors of M5 and M6} 640 270 0 0 0.4 0.4 {}
T {second-stage sink} 1800 270 0 0 0.4 0.4 {}
T {source rail vs} -760 670 0 0 0.4 0.4 {}
N -860 -410 -840 -410 {lab=YN1}
N -860 -390 -840 -390 {lab=YN2}
N -860 -370 -840 -370 {lab=W}
N -860 -350 -840 -350 {lab=YP1}
N -860 -330 -840 -330 {lab=YP2}
N -860 -310 -840 -310 {lab=VCM}
N -860 -290 -840 -290 {lab=bulk_n}
N -860 -270 -840 -270 {lab=bulk_p}
N -560 -410 -540 -410 {lab=da}
N -560 -390 -540 -390 {lab=kb}
N -560 -370 -540 -370 {lab=ka}
N -560 -350 -540 -350 {lab=vs}
N -560 -330 -540 -330 {lab=db}
N -560 -310 -540 -310 {lab=ka}
N -560 -290 -540 -290 {lab=kb}
N -560 -270 -540 -270 {lab=vs}
N -700 -230 -700 -200 {lab=VSS}
N -280 -460 -280 -430 {lab=vs}
N -280 -370 -280 -340 {lab=ka}
N -340 -400 -320 -400 {lab=kb}
N -80 -460 -80 -430 {lab=vs}
N -80 -370 -80 -340 {lab=kb}
N -140 -400 -120 -400 {lab=ka}
N 520 -460 520 -430 {lab=VDD}
N 520 -370 520 -340 {lab=n1}
N 460 -400 480 -400 {lab=n2}
N 520 -430 520 -400 {lab=VDD}
N 720 -460 720 -430 {lab=VDD}
N 720 -370 720 -340 {lab=n2}
N 660 -400 680 -400 {lab=n2}
N 720 -430 720 -400 {lab=VDD}
N 1000 -210 1000 -180 {lab=n1}
N 1000 -120 1000 -90 {lab=W}
N 1200 -210 1200 -180 {lab=n1}
N 1200 -120 1200 -90 {lab=W}
N 1400 -210 1400 -180 {lab=n1}
N 1400 -120 1400 -90 {lab=W}
N 1600 -210 1600 -180 {lab=n1}
N 1600 -120 1600 -90 {lab=W}
N 1920 -460 1920 -430 {lab=VDD}
N 1920 -370 1920 -340 {lab=W}
N 1860 -400 1880 -400 {lab=n1}
N 1920 -430 1920 -400 {lab=VDD}
N 1920 90 1920 120 {lab=W}
N 1920 180 1920 210 {lab=VSS}
N 1860 150 1880 150 {lab=IBIAS}
N 1920 150 1920 180 {lab=VSS}
N -680 90 -680 120 {lab=IBIAS}
N -680 180 -680 210 {lab=VSS}
N -740 150 -720 150 {lab=IBIAS}
N -680 150 -680 180 {lab=VSS}
N -480 90 -480 120 {lab=ka}
N -480 180 -480 210 {lab=VSS}
N -540 150 -520 150 {lab=IBIAS}
N -480 150 -480 180 {lab=VSS}
N -280 90 -280 120 {lab=kb}
N -280 180 -280 210 {lab=VSS}
N -340 150 -320 150 {lab=IBIAS}
N -280 150 -280 180 {lab=VSS}
N -80 90 -80 120 {lab=da}
N -80 180 -80 210 {lab=VSS}
N -140 150 -120 150 {lab=da}
N -80 150 -80 180 {lab=VSS}
N 120 90 120 120 {lab=da}
N 120 180 120 210 {lab=VSS}
N 60 150 80 150 {lab=db}
N 120 150 120 180 {lab=VSS}
N 320 90 320 120 {lab=db}
N 320 180 320 210 {lab=VSS}
N 260 150 280 150 {lab=da}
N 320 150 320 180 {lab=VSS}
N 520 90 520 120 {lab=db}
N 520 180 520 210 {lab=VSS}
N 460 150 480 150 {lab=db}
N 520 150 520 180 {lab=VSS}
N 720 90 720 120 {lab=n1}
N 720 180 720 210 {lab=VSS}
N 660 150 680 150 {lab=da}
N 720 150 720 180 {lab=VSS}
N 920 90 920 120 {lab=n2}
N 920 180 920 210 {lab=VSS}
N 860 150 880 150 {lab=db}
N 920 150 920 180 {lab=VSS}
N 1000 190 1000 220 {lab=n1}
N 1000 280 1000 310 {lab=W}
N 1200 190 1200 220 {lab=n1}
N 1200 280 1200 310 {lab=W}
N -680 490 -680 520 {lab=pf}
N -680 580 -680 610 {lab=VSS}
N -740 550 -720 550 {lab=IBIAS}
N -680 550 -680 580 {lab=VSS}
N -480 490 -480 520 {lab=VDD}
N -480 580 -480 610 {lab=pf}
N -540 550 -520 550 {lab=pf}
N -480 520 -480 550 {lab=VDD}
N -280 490 -280 520 {lab=VDD}
N -280 580 -280 610 {lab=vs}
N -340 550 -320 550 {lab=pf}
N -280 520 -280 550 {lab=VDD}
N -80 490 -80 520 {lab=vs}
N -80 580 -80 610 {lab=VSS}
N -140 550 -120 550 {lab=pf}
N -80 520 -80 550 {lab=vs}
C {devices/iopin.sym} -1100 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1100 -400 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1100 -360 0 0 {name=p3 lab=VCM}
C {devices/ipin.sym} -1100 -320 0 0 {name=p4 lab=YP1}
C {devices/ipin.sym} -1100 -280 0 0 {name=p5 lab=YP2}
C {devices/ipin.sym} -1100 -240 0 0 {name=p6 lab=YN1}
C {devices/ipin.sym} -1100 -200 0 0 {name=p7 lab=YN2}
C {devices/opin.sym} -1100 -160 0 0 {name=p8 lab=W}
C {devices/ipin.sym} -1100 -120 0 0 {name=p9 lab=IBIAS}
C {bdpair_p_n3_d12x3_sh.sym} -700 -340 0 0 {name=XPAIR}
C {devices/lab_pin.sym} -860 -410 0 0 {name=l10 sig_type=std_logic lab=YN1}
C {devices/lab_pin.sym} -860 -390 0 0 {name=l11 sig_type=std_logic lab=YN2}
C {devices/lab_pin.sym} -860 -370 0 0 {name=l12 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} -860 -350 0 0 {name=l13 sig_type=std_logic lab=YP1}
C {devices/lab_pin.sym} -860 -330 0 0 {name=l14 sig_type=std_logic lab=YP2}
C {devices/lab_pin.sym} -860 -310 0 0 {name=l15 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -860 -290 0 0 {name=l16 sig_type=std_logic lab=bulk_n}
C {devices/lab_pin.sym} -860 -270 0 0 {name=l17 sig_type=std_logic lab=bulk_p}
C {devices/lab_pin.sym} -540 -410 0 1 {name=l18 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} -540 -390 0 1 {name=l19 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} -540 -370 0 1 {name=l20 sig_type=std_logic lab=ka}
C {devices/lab_pin.sym} -540 -350 0 1 {name=l21 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} -540 -330 0 1 {name=l22 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} -540 -310 0 1 {name=l23 sig_type=std_logic lab=ka}
C {devices/lab_pin.sym} -540 -290 0 1 {name=l24 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} -540 -270 0 1 {name=l25 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} -700 -200 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -400 0 0 {name=M7
W=12
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.4'"
pd="'2*int((nf+1)/2) * (W/nf + 0.4)'"
as="'int((nf+2)/2) * W/nf * 0.4'"
ps="'2*int((nf+2)/2) * (W/nf + 0.4)'"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -460 0 1 {name=l27 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} -280 -400 0 1 {name=l27b sig_type=std_logic lab=bulk_n}
C {devices/lab_pin.sym} -280 -340 0 1 {name=l28 sig_type=std_logic lab=ka}
C {devices/lab_pin.sym} -340 -400 0 0 {name=l29 sig_type=std_logic lab=kb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -400 0 0 {name=M8
W=12
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.4'"
pd="'2*int((nf+1)/2) * (W/nf + 0.4)'"
as="'int((nf+2)/2) * W/nf * 0.4'"
ps="'2*int((nf+2)/2) * (W/nf + 0.4)'"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -460 0 1 {name=l30 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} -80 -400 0 1 {name=l30b sig_type=std_logic lab=bulk_p}
C {devices/lab_pin.sym} -80 -340 0 1 {name=l31 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} -140 -400 0 0 {name=l32 sig_type=std_logic lab=ka}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=M15
W=16
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.4'"
pd="'2*int((nf+1)/2) * (W/nf + 0.4)'"
as="'int((nf+2)/2) * W/nf * 0.4'"
ps="'2*int((nf+2)/2) * (W/nf + 0.4)'"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -460 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -340 0 1 {name=l34 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l35 sig_type=std_logic lab=n2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=M14
W=16
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.4'"
pd="'2*int((nf+1)/2) * (W/nf + 0.4)'"
as="'int((nf+2)/2) * W/nf * 0.4'"
ps="'2*int((nf+2)/2) * (W/nf + 0.4)'"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -460 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -340 0 1 {name=l37 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 660 -400 0 0 {name=l38 sig_type=std_logic lab=n2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -150 0 0 {name=Cc1
model=cap_mim_m3_1
W=15.62
L=15.62
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -210 0 1 {name=l39 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1000 -90 0 1 {name=l40 sig_type=std_logic lab=W}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -150 0 0 {name=Cc2
model=cap_mim_m3_1
W=15.62
L=15.62
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -210 0 1 {name=l41 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1200 -90 0 1 {name=l42 sig_type=std_logic lab=W}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -150 0 0 {name=Cc3
model=cap_mim_m3_1
W=15.62
L=15.62
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -210 0 1 {name=l43 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1400 -90 0 1 {name=l44 sig_type=std_logic lab=W}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -150 0 0 {name=Cc4
model=cap_mim_m3_1
W=15.62
L=15.62
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -210 0 1 {name=l45 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1600 -90 0 1 {name=l46 sig_type=std_logic lab=W}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -400 0 0 {name=M16
W=12
L=6
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.4'"
pd="'2*int((nf+1)/2) * (W/nf + 0.4)'"
as="'int((nf+2)/2) * W/nf * 0.4'"
ps="'2*int((nf+2)/2) * (W/nf + 0.4)'"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -460 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -340 0 1 {name=l48 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 1860 -400 0 0 {name=l49 sig_type=std_logic lab=n1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 150 0 0 {name=M13
W=16
L=8
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.4'"
pd="'2*int((nf+1)/2) * (W/nf + 0.4)'"
as="'int((nf+2)/2) * W/nf * 0.4'"
ps="'2*int((nf+2)/2) * (W/nf + 0.4)'"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 90 0 1 {name=l50 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 1920 210 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 150 0 0 {name=l52 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 150 0 0 {name=MB
W=16
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.4'"
pd="'2*int((nf+1)/2) * (W/nf + 0.4)'"
as="'int((nf+2)/2) * W/nf * 0.4'"
ps="'2*int((nf+2)/2) * (W/nf + 0.4)'"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -680 90 0 1 {name=l53 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -680 210 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -740 150 0 0 {name=l55 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 150 0 0 {name=M3
W=16
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.4'"
pd="'2*int((nf+1)/2) * (W/nf + 0.4)'"
as="'int((nf+2)/2) * W/nf * 0.4'"
ps="'2*int((nf+2)/2) * (W/nf + 0.4)'"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -480 90 0 1 {name=l56 sig_type=std_logic lab=ka}
C {devices/lab_pin.sym} -480 210 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -540 150 0 0 {name=l58 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 150 0 0 {name=M4
W=16
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.4'"
pd="'2*int((nf+1)/2) * (W/nf + 0.4)'"
as="'int((nf+2)/2) * W/nf * 0.4'"
ps="'2*int((nf+2)/2) * (W/nf + 0.4)'"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -280 90 0 1 {name=l59 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} -280 210 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -340 150 0 0 {name=l61 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 150 0 0 {name=M5
W=6
L=4.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.4'"
pd="'2*int((nf+1)/2) * (W/nf + 0.4)'"
as="'int((nf+2)/2) * W/nf * 0.4'"
ps="'2*int((nf+2)/2) * (W/nf + 0.4)'"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -80 90 0 1 {name=l62 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} -80 210 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 150 0 0 {name=l64 sig_type=std_logic lab=da}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 150 0 0 {name=M9
W=6
L=4.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.4'"
pd="'2*int((nf+1)/2) * (W/nf + 0.4)'"
as="'int((nf+2)/2) * W/nf * 0.4'"
ps="'2*int((nf+2)/2) * (W/nf + 0.4)'"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 90 0 1 {name=l65 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 120 210 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 150 0 0 {name=l67 sig_type=std_logic lab=db}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 150 0 0 {name=M10
W=6
L=4.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.4'"
pd="'2*int((nf+1)/2) * (W/nf + 0.4)'"
as="'int((nf+2)/2) * W/nf * 0.4'"
ps="'2*int((nf+2)/2) * (W/nf + 0.4)'"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 90 0 1 {name=l68 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 320 210 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 150 0 0 {name=l70 sig_type=std_logic lab=da}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 150 0 0 {name=M6
W=6
L=4.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.4'"
pd="'2*int((nf+1)/2) * (W/nf + 0.4)'"
as="'int((nf+2)/2) * W/nf * 0.4'"
ps="'2*int((nf+2)/2) * (W/nf + 0.4)'"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 90 0 1 {name=l71 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 520 210 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 150 0 0 {name=l73 sig_type=std_logic lab=db}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 150 0 0 {name=M12
W=6
L=4.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.4'"
pd="'2*int((nf+1)/2) * (W/nf + 0.4)'"
as="'int((nf+2)/2) * W/nf * 0.4'"
ps="'2*int((nf+2)/2) * (W/nf + 0.4)'"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 90 0 1 {name=l74 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 720 210 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 150 0 0 {name=l76 sig_type=std_logic lab=da}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 150 0 0 {name=M11
W=6
L=4.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.4'"
pd="'2*int((nf+1)/2) * (W/nf + 0.4)'"
as="'int((nf+2)/2) * W/nf * 0.4'"
ps="'2*int((nf+2)/2) * (W/nf + 0.4)'"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 90 0 1 {name=l77 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 920 210 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 150 0 0 {name=l79 sig_type=std_logic lab=db}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 250 0 0 {name=Cc5
model=cap_mim_m3_1
W=15.62
L=15.62
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 190 0 1 {name=lc5a sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1000 310 0 1 {name=lc5b sig_type=std_logic lab=W}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 250 0 0 {name=Cc6
model=cap_mim_m3_1
W=15.62
L=15.62
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 190 0 1 {name=lc6a sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1200 310 0 1 {name=lc6b sig_type=std_logic lab=W}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 550 0 0 {name=MRF
W=16
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.4'"
pd="'2*int((nf+1)/2) * (W/nf + 0.4)'"
as="'int((nf+2)/2) * W/nf * 0.4'"
ps="'2*int((nf+2)/2) * (W/nf + 0.4)'"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -680 490 0 1 {name=l80 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} -680 610 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -740 550 0 0 {name=l82 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 550 0 0 {name=MP
W=16
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.4'"
pd="'2*int((nf+1)/2) * (W/nf + 0.4)'"
as="'int((nf+2)/2) * W/nf * 0.4'"
ps="'2*int((nf+2)/2) * (W/nf + 0.4)'"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -480 490 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 610 0 1 {name=l84 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} -540 550 0 0 {name=l85 sig_type=std_logic lab=pf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 550 0 0 {name=MF
W=16
L=8
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.4'"
pd="'2*int((nf+1)/2) * (W/nf + 0.4)'"
as="'int((nf+2)/2) * W/nf * 0.4'"
ps="'2*int((nf+2)/2) * (W/nf + 0.4)'"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -280 490 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 610 0 1 {name=l87 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} -340 550 0 0 {name=l88 sig_type=std_logic lab=pf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 550 0 0 {name=MS
W=40
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.4'"
pd="'2*int((nf+1)/2) * (W/nf + 0.4)'"
as="'int((nf+2)/2) * W/nf * 0.4'"
ps="'2*int((nf+2)/2) * (W/nf + 0.4)'"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -80 490 0 1 {name=l89 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} -80 610 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 550 0 0 {name=l91 sig_type=std_logic lab=pf}