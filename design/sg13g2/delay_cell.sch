v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 60 -200 80 -200 {lab=OUTN}
N 120 -200 140 -200 {lab=VDD}
N 120 -250 120 -230 {lab=VDD}
N 120 -170 120 -150 {lab=OUTN}
N 260 -200 280 -200 {lab=OUTP}
N 320 -200 340 -200 {lab=VDD}
N 320 -250 320 -230 {lab=VDD}
N 320 -170 320 -150 {lab=OUTN}
N 460 -200 480 -200 {lab=OUTN}
N 520 -200 540 -200 {lab=VDD}
N 520 -250 520 -230 {lab=VDD}
N 520 -170 520 -150 {lab=OUTP}
N 660 -200 680 -200 {lab=OUTP}
N 720 -200 740 -200 {lab=VDD}
N 720 -250 720 -230 {lab=VDD}
N 720 -170 720 -150 {lab=OUTP}
N 160 0 180 0 {lab=INP}
N 220 0 240 0 {lab=VSS}
N 220 -50 220 -30 {lab=OUTN}
N 220 30 220 50 {lab=TAIL}
N 560 0 580 0 {lab=INN}
N 620 0 640 0 {lab=VSS}
N 620 -50 620 -30 {lab=OUTP}
N 620 30 620 50 {lab=TAIL}
N 160 200 180 200 {lab=IBIAS}
N 220 200 240 200 {lab=VSS}
N 220 150 220 170 {lab=IBIAS}
N 220 230 220 250 {lab=VSS}
N 560 200 580 200 {lab=IBIAS}
N 620 200 640 200 {lab=VSS}
N 620 150 620 170 {lab=TAIL}
N 620 230 620 250 {lab=VSS}
C {iopin.sym} -200 -240 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=INP}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=INN}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=IBIAS}
C {opin.sym} -60 -240 0 0 {name=p5 lab=OUTP}
C {opin.sym} -60 -200 0 0 {name=p6 lab=OUTN}
T {LOADS} 80 -340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M1
w="tcleval([device_width $::diode_w $::diode_fingers])"
l="tcleval([device_length $::diode_l])"
ng="tcleval($::diode_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 60 -200 0 0 {name=p9 lab=OUTN}
C {lab_pin.sym} 140 -200 0 1 {name=p10 lab=VDD}
C {lab_pin.sym} 120 -250 0 1 {name=p11 lab=VDD}
C {lab_pin.sym} 120 -150 0 1 {name=p12 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M2
w="tcleval([device_width $::cross_w $::cross_fingers])"
l="tcleval([device_length $::cross_l])"
ng="tcleval($::cross_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 260 -200 0 0 {name=p14 lab=OUTP}
C {lab_pin.sym} 340 -200 0 1 {name=p15 lab=VDD}
C {lab_pin.sym} 320 -250 0 1 {name=p16 lab=VDD}
C {lab_pin.sym} 320 -150 0 1 {name=p17 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M5
w="tcleval([device_width $::cross_w $::cross_fingers])"
l="tcleval([device_length $::cross_l])"
ng="tcleval($::cross_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 460 -200 0 0 {name=p19 lab=OUTN}
C {lab_pin.sym} 540 -200 0 1 {name=p20 lab=VDD}
C {lab_pin.sym} 520 -250 0 1 {name=p21 lab=VDD}
C {lab_pin.sym} 520 -150 0 1 {name=p22 lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M4
w="tcleval([device_width $::diode_w $::diode_fingers])"
l="tcleval([device_length $::diode_l])"
ng="tcleval($::diode_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 660 -200 0 0 {name=p24 lab=OUTP}
C {lab_pin.sym} 740 -200 0 1 {name=p25 lab=VDD}
C {lab_pin.sym} 720 -250 0 1 {name=p26 lab=VDD}
C {lab_pin.sym} 720 -150 0 1 {name=p27 lab=OUTP}
T {PAIR} 80 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M3
w="tcleval([device_width $::pair_w $::pair_fingers])"
l="tcleval([device_length $::pair_l])"
ng="tcleval($::pair_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 160 0 0 0 {name=p30 lab=INP}
C {lab_pin.sym} 240 0 0 1 {name=p31 lab=VSS}
C {lab_pin.sym} 220 -50 0 1 {name=p32 lab=OUTN}
C {lab_pin.sym} 220 50 0 1 {name=p33 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M6
w="tcleval([device_width $::pair_w $::pair_fingers])"
l="tcleval([device_length $::pair_l])"
ng="tcleval($::pair_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 560 0 0 0 {name=p35 lab=INN}
C {lab_pin.sym} 640 0 0 1 {name=p36 lab=VSS}
C {lab_pin.sym} 620 -50 0 1 {name=p37 lab=OUTP}
C {lab_pin.sym} 620 50 0 1 {name=p38 lab=TAIL}
T {TAIL MIRROR} 80 110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M8
w="tcleval([device_width $::mirror_w $::mirror_reference_fingers])"
l="tcleval([device_length $::mirror_l])"
ng="tcleval($::mirror_reference_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 160 200 0 0 {name=p41 lab=IBIAS}
C {lab_pin.sym} 240 200 0 1 {name=p42 lab=VSS}
C {lab_pin.sym} 220 150 0 1 {name=p43 lab=IBIAS}
C {lab_pin.sym} 220 250 0 1 {name=p44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M7
w="tcleval([device_width $::mirror_w $::mirror_output_fingers])"
l="tcleval([device_length $::mirror_l])"
ng="tcleval($::mirror_output_fingers)"
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 560 200 0 0 {name=p46 lab=IBIAS}
C {lab_pin.sym} 640 200 0 1 {name=p47 lab=VSS}
C {lab_pin.sym} 620 150 0 1 {name=p48 lab=TAIL}
C {lab_pin.sym} 620 250 0 1 {name=p49 lab=VSS}
