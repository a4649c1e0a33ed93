v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -440 -320 -320 -320 {}
N -320 -320 -140 -320 {}
N -140 -320 140 -320 {}
N 140 -320 320 -320 {}
N -320 -240 -320 -270 {}
N -320 -270 -320 -320 {}
N -140 -240 -140 -270 {}
N -140 -270 -140 -320 {}
N 140 -240 140 -270 {}
N 140 -270 140 -320 {}
N 320 -240 320 -270 {}
N 320 -270 320 -320 {}
N -440 240 -120 240 {}
N -120 240 0 240 {}
N -120 160 -120 190 {}
N -120 190 -120 240 {}
N 0 160 0 190 {}
N 0 190 0 240 {}
N -440 -160 -320 -160 {}
N -320 -160 -280 -160 {}
N -280 -160 -200 -160 {}
N -200 -160 -140 -160 {}
N -140 -160 -40 -160 {}
N 40 -160 140 -160 {}
N 140 -160 200 -160 {}
N 200 -160 280 -160 {}
N 280 -160 320 -160 {}
N 320 -160 440 -160 {}
N -320 -210 -320 -160 {}
N -140 -210 -140 -160 {}
N 140 -210 140 -160 {}
N 320 -210 320 -160 {}
N -280 -240 -280 -160 {}
N 280 -240 280 -160 {}
N -100 -240 -40 -240 {}
N 40 -190 40 -160 {}
N 100 -240 40 -240 {}
N -40 -190 -40 -160 {}
N -440 -60 -240 -60 {}
N 240 -60 440 -60 {}
N -200 -90 -200 -160 {}
N 200 -90 200 -160 {}
N -200 -60 -194 -60 {}
N -194 -60 -194 10 {}
N 200 -60 194 -60 {}
N 194 -60 194 10 {}
N -200 -30 -200 40 {}
N -200 40 0 40 {}
N 0 40 100 40 {}
N 100 40 200 40 {}
N 200 40 200 -30 {}
N 0 130 0 40 {}
N -440 80 -120 80 {}
N -120 80 -120 130 {}
N -120 80 -60 80 {}
N -60 80 -60 160 {}
N -80 160 -60 160 {}
N -60 160 -40 160 {}
N -40 -240 40 -190 {}
N 40 -240 -40 -190 {}
C {iopin.sym} -440 -320 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -440 240 0 1 {name=p_VSS lab=VSS}
C {ipin.sym} -440 -60 0 0 {name=p_INP lab=INP}
C {ipin.sym} 440 -60 0 1 {name=p_INN lab=INN}
C {ipin.sym} -440 80 0 0 {name=p_IBIAS lab=IBIAS}
C {opin.sym} 440 -160 0 0 {name=p_OUTP lab=OUTP}
C {opin.sym} -440 -160 0 1 {name=p_OUTN lab=OUTN}
T {LOADS} -240 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -240 0 1 {name=M1
w="tcleval([device_width $::diode_w $::diode_fingers])"
l="tcleval([device_length $::diode_l])"
ng="tcleval($::diode_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -240 0 1 {name=M2
w="tcleval([device_width $::cross_w $::cross_fingers])"
l="tcleval([device_length $::cross_l])"
ng="tcleval($::cross_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -240 0 0 {name=M5
w="tcleval([device_width $::cross_w $::cross_fingers])"
l="tcleval([device_length $::cross_l])"
ng="tcleval($::cross_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -240 0 0 {name=M4
w="tcleval([device_width $::diode_w $::diode_fingers])"
l="tcleval([device_length $::diode_l])"
ng="tcleval($::diode_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {PAIR} -440 -130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -60 0 0 {name=M3
w="tcleval([device_width $::pair_w $::pair_fingers])"
l="tcleval([device_length $::pair_l])"
ng="tcleval($::pair_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -60 0 1 {name=M6
w="tcleval([device_width $::pair_w $::pair_fingers])"
l="tcleval([device_length $::pair_l])"
ng="tcleval($::pair_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {TAIL MIRROR} -440 130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 160 0 1 {name=M8
w="tcleval([device_width $::mirror_w $::mirror_reference_fingers])"
l="tcleval([device_length $::mirror_l])"
ng="tcleval($::mirror_reference_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 160 0 0 {name=M7
w="tcleval([device_width $::mirror_w $::mirror_output_fingers])"
l="tcleval([device_length $::mirror_l])"
ng="tcleval($::mirror_output_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -194 10 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 194 10 0 0 {name=l21 lab=VSS}
C {lab_wire.sym} 100 40 0 0 {name=w7 lab=TAIL}
