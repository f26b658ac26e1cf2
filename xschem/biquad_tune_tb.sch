v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biquad tuning: LP at VO2 with ISET/sqrt(10) and ISET sqrt(10)} -800 -420 0 0 0.4 0.4 {}
C {biquad.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -160 0 0 {name=ldut_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 160 0 0 {name=ldut_vss sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -120 -120 0 0 {name=ldut_vcm sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -120 -100 0 0 {name=ldut_v1 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} -120 -80 0 0 {name=ldut_v2 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} -120 -60 0 0 {name=ldut_v3 sig_type=std_logic lab=v3}
C {devices/lab_pin.sym} -120 -40 0 0 {name=ldut_v4 sig_type=std_logic lab=v4}
C {devices/lab_pin.sym} -120 -20 0 0 {name=ldut_v5 sig_type=std_logic lab=v5}
C {devices/lab_pin.sym} -120 0 0 0 {name=ldut_v6 sig_type=std_logic lab=v6}
C {devices/lab_pin.sym} -120 20 0 0 {name=ldut_i1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -120 40 0 0 {name=ldut_i2 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} -120 60 0 0 {name=ldut_i3 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 120 -120 0 1 {name=ldut_vo1 sig_type=std_logic lab=vo1}
C {devices/lab_pin.sym} 120 -100 0 1 {name=ldut_vo2 sig_type=std_logic lab=vo2}
C {devices/lab_pin.sym} 120 -80 0 1 {name=ldut_vo3 sig_type=std_logic lab=vo3}
C {devices/lab_pin.sym} 120 -60 0 1 {name=ldut_io1 sig_type=std_logic lab=io1}
C {devices/lab_pin.sym} 120 -40 0 1 {name=ldut_io2 sig_type=std_logic lab=io2}
C {devices/lab_pin.sym} -120 80 0 0 {name=ldut_iset sig_type=std_logic lab=iset}
C {devices/lab_pin.sym} -120 100 0 0 {name=ldut_ibias sig_type=std_logic lab=ibias}
C {devices/vsource.sym} -700 300 0 0 {name=Vdd value="dc \{vdd\}"}
C {devices/lab_pin.sym} -700 270 0 0 {name=lvdd_p sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 330 0 0 {name=lvdd_m sig_type=std_logic lab=0}
C {devices/vsource.sym} -560 300 0 0 {name=Vcm value="dc \{vdd/2\}"}
C {devices/lab_pin.sym} -560 270 0 0 {name=lvcm_p sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -560 330 0 0 {name=lvcm_m sig_type=std_logic lab=0}
C {devices/vsource.sym} -420 300 0 0 {name=Vio1 value="dc 0"}
C {devices/lab_pin.sym} -420 270 0 0 {name=lvio1_p sig_type=std_logic lab=io1}
C {devices/lab_pin.sym} -420 330 0 0 {name=lvio1_m sig_type=std_logic lab=vcm}
C {devices/vsource.sym} -280 300 0 0 {name=Vio2 value="dc 0"}
C {devices/lab_pin.sym} -280 270 0 0 {name=lvio2_p sig_type=std_logic lab=io2}
C {devices/lab_pin.sym} -280 330 0 0 {name=lvio2_m sig_type=std_logic lab=vcm}
C {devices/isource.sym} -140 300 0 0 {name=Iset value="dc \{iset\}"}
C {devices/lab_pin.sym} -140 270 0 0 {name=liset_p sig_type=std_logic lab=iset}
C {devices/lab_pin.sym} -140 330 0 0 {name=liset_m sig_type=std_logic lab=0}
C {devices/isource.sym} 0 300 0 0 {name=Ibias value="dc \{ibias\}"}
C {devices/lab_pin.sym} 0 270 0 0 {name=libias_p sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 0 330 0 0 {name=libias_m sig_type=std_logic lab=0}
C {devices/capa.sym} 140 300 0 0 {name=Cvo1 value="10p"}
C {devices/lab_pin.sym} 140 270 0 0 {name=lcvo1_p sig_type=std_logic lab=vo1}
C {devices/lab_pin.sym} 140 330 0 0 {name=lcvo1_m sig_type=std_logic lab=0}
C {devices/capa.sym} 280 300 0 0 {name=Cvo2 value="10p"}
C {devices/lab_pin.sym} 280 270 0 0 {name=lcvo2_p sig_type=std_logic lab=vo2}
C {devices/lab_pin.sym} 280 330 0 0 {name=lcvo2_m sig_type=std_logic lab=0}
C {devices/capa.sym} -700 460 0 0 {name=Cvo3 value="10p"}
C {devices/lab_pin.sym} -700 430 0 0 {name=lcvo3_p sig_type=std_logic lab=vo3}
C {devices/lab_pin.sym} -700 490 0 0 {name=lcvo3_m sig_type=std_logic lab=0}
C {devices/bsource.sym} -560 460 0 0 {name=Bthermal VAR="v" FUNC="8.617333e-5 * (temper + 273.15)"}
C {devices/lab_pin.sym} -560 430 0 0 {name=lbthermal_p sig_type=std_logic lab=ut}
C {devices/lab_pin.sym} -560 490 0 0 {name=lbthermal_m sig_type=std_logic lab=0}
C {devices/vsource.sym} -420 460 0 0 {name=V1 value="dc 0 ac 0"}
C {devices/lab_pin.sym} -420 430 0 0 {name=lv1_p sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} -420 490 0 0 {name=lv1_m sig_type=std_logic lab=vcm}
C {devices/res.sym} -280 460 0 0 {name=Rl1 value="1meg"}
C {devices/lab_pin.sym} -280 430 0 0 {name=lrl1_p sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} -280 490 0 0 {name=lrl1_m sig_type=std_logic lab=0}
C {devices/vsource.sym} -140 460 0 0 {name=V2 value="dc 0 ac 0"}
C {devices/lab_pin.sym} -140 430 0 0 {name=lv2_p sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} -140 490 0 0 {name=lv2_m sig_type=std_logic lab=vcm}
C {devices/res.sym} 0 460 0 0 {name=Rl2 value="1meg"}
C {devices/lab_pin.sym} 0 430 0 0 {name=lrl2_p sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 0 490 0 0 {name=lrl2_m sig_type=std_logic lab=0}
C {devices/vsource.sym} 140 460 0 0 {name=V3 value="dc 0 ac 0"}
C {devices/lab_pin.sym} 140 430 0 0 {name=lv3_p sig_type=std_logic lab=v3}
C {devices/lab_pin.sym} 140 490 0 0 {name=lv3_m sig_type=std_logic lab=vcm}
C {devices/res.sym} 280 460 0 0 {name=Rl3 value="1meg"}
C {devices/lab_pin.sym} 280 430 0 0 {name=lrl3_p sig_type=std_logic lab=v3}
C {devices/lab_pin.sym} 280 490 0 0 {name=lrl3_m sig_type=std_logic lab=0}
C {devices/vsource.sym} -700 620 0 0 {name=V4 value="dc 0 ac 0"}
C {devices/lab_pin.sym} -700 590 0 0 {name=lv4_p sig_type=std_logic lab=v4}
C {devices/lab_pin.sym} -700 650 0 0 {name=lv4_m sig_type=std_logic lab=vcm}
C {devices/res.sym} -560 620 0 0 {name=Rl4 value="1meg"}
C {devices/lab_pin.sym} -560 590 0 0 {name=lrl4_p sig_type=std_logic lab=v4}
C {devices/lab_pin.sym} -560 650 0 0 {name=lrl4_m sig_type=std_logic lab=0}
C {devices/vsource.sym} -420 620 0 0 {name=V5 value="dc 0 ac 0"}
C {devices/lab_pin.sym} -420 590 0 0 {name=lv5_p sig_type=std_logic lab=v5}
C {devices/lab_pin.sym} -420 650 0 0 {name=lv5_m sig_type=std_logic lab=vcm}
C {devices/res.sym} -280 620 0 0 {name=Rl5 value="1meg"}
C {devices/lab_pin.sym} -280 590 0 0 {name=lrl5_p sig_type=std_logic lab=v5}
C {devices/lab_pin.sym} -280 650 0 0 {name=lrl5_m sig_type=std_logic lab=0}
C {devices/vsource.sym} -140 620 0 0 {name=V6 value="dc 0 ac 0"}
C {devices/lab_pin.sym} -140 590 0 0 {name=lv6_p sig_type=std_logic lab=v6}
C {devices/lab_pin.sym} -140 650 0 0 {name=lv6_m sig_type=std_logic lab=vcm}
C {devices/res.sym} 0 620 0 0 {name=Rl6 value="1meg"}
C {devices/lab_pin.sym} 0 590 0 0 {name=lrl6_p sig_type=std_logic lab=v6}
C {devices/lab_pin.sym} 0 650 0 0 {name=lrl6_m sig_type=std_logic lab=0}
C {devices/code_shown.sym} 400 -400 0 0 {name=control only_toplevel=false value=".param iset = 6.0007n
.param ibias = 5n
.options gmin=1e-15 abstol=1e-18 reltol=1e-4 vntol=1e-8 itl1=100 itl2=100 klu method=gear
.control
.include $ROOT/benches/biquad_tune.inc
.endc"}
