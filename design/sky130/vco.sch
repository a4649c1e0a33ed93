v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 100 -220 120 -220 {lab=QN}
N 100 -180 120 -180 {lab=QP}
N 100 -160 120 -160 {lab=IBIAS}
N 280 -220 300 -220 {lab=IP}
N 280 -180 300 -180 {lab=IN}
N 200 -300 200 -280 {lab=VDD}
N 200 -120 200 -100 {lab=VSS}
N 500 -220 520 -220 {lab=IP}
N 500 -180 520 -180 {lab=IN}
N 500 -160 520 -160 {lab=IBIAS}
N 680 -220 700 -220 {lab=QP}
N 680 -180 700 -180 {lab=QN}
N 600 -300 600 -280 {lab=VDD}
N 600 -120 600 -100 {lab=VSS}
N 160 140 180 140 {lab=INJENB}
N 220 140 240 140 {lab=VDD}
N 220 90 220 110 {lab=INJP}
N 220 170 220 190 {lab=IP}
N 360 140 380 140 {lab=INJENB}
N 420 140 440 140 {lab=VDD}
N 420 90 420 110 {lab=INJN}
N 420 170 420 190 {lab=IN}
N 560 140 580 140 {lab=VDD}
N 620 140 640 140 {lab=VDD}
N 620 90 620 110 {lab=VDD}
N 620 170 620 190 {lab=QP}
N 760 140 780 140 {lab=VDD}
N 820 140 840 140 {lab=VDD}
N 820 90 820 110 {lab=VDD}
N 820 170 820 190 {lab=QN}
N 160 340 180 340 {lab=VDD}
N 220 340 240 340 {lab=VSS}
N 220 290 220 310 {lab=VSS}
N 220 370 220 390 {lab=VSS}
C {iopin.sym} -200 -240 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=IBIAS}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=INJENB}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=INJP}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=INJN}
C {opin.sym} -60 -240 0 0 {name=p6 lab=IP}
C {opin.sym} -60 -200 0 0 {name=p7 lab=IN}
C {opin.sym} -60 -160 0 0 {name=p8 lab=QP}
C {opin.sym} -60 -120 0 0 {name=p9 lab=QN}
T {RING, Q OUTPUTS CROSSED INTO CELL I} 80 -340 0 0 0.4 0.4 {}
C {delay_cell.sym} 200 -200 0 0 {name=XI}
C {lab_pin.sym} 100 -220 0 0 {name=p12 lab=QN}
C {lab_pin.sym} 100 -180 0 0 {name=p13 lab=QP}
C {lab_pin.sym} 100 -160 0 0 {name=p14 lab=IBIAS}
C {lab_pin.sym} 300 -220 0 1 {name=p15 lab=IP}
C {lab_pin.sym} 300 -180 0 1 {name=p16 lab=IN}
C {lab_pin.sym} 200 -300 0 1 {name=p17 lab=VDD}
C {lab_pin.sym} 200 -100 0 1 {name=p18 lab=VSS}
C {delay_cell.sym} 600 -200 0 0 {name=XQ}
C {lab_pin.sym} 500 -220 0 0 {name=p20 lab=IP}
C {lab_pin.sym} 500 -180 0 0 {name=p21 lab=IN}
C {lab_pin.sym} 500 -160 0 0 {name=p22 lab=IBIAS}
C {lab_pin.sym} 700 -220 0 1 {name=p23 lab=QP}
C {lab_pin.sym} 700 -180 0 1 {name=p24 lab=QN}
C {lab_pin.sym} 600 -300 0 1 {name=p25 lab=VDD}
C {lab_pin.sym} 600 -100 0 1 {name=p26 lab=VSS}
T {INJECTION} 80 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 140 0 0 {name=MINJP
W="tcleval([device_width $::injection_w $::injection_fingers])"
L="tcleval([device_length $::injection_l])"
nf="tcleval($::injection_fingers)"
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 160 140 0 0 {name=p29 lab=INJENB}
C {lab_pin.sym} 240 140 0 1 {name=p30 lab=VDD}
C {lab_pin.sym} 220 90 0 1 {name=p31 lab=INJP}
C {lab_pin.sym} 220 190 0 1 {name=p32 lab=IP}
C {sky130_fd_pr/pfet_01v8.sym} 400 140 0 0 {name=MINJN
W="tcleval([device_width $::injection_w $::injection_fingers])"
L="tcleval([device_length $::injection_l])"
nf="tcleval($::injection_fingers)"
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 360 140 0 0 {name=p34 lab=INJENB}
C {lab_pin.sym} 440 140 0 1 {name=p35 lab=VDD}
C {lab_pin.sym} 420 90 0 1 {name=p36 lab=INJN}
C {lab_pin.sym} 420 190 0 1 {name=p37 lab=IN}
T {DUMMIES} 520 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 140 0 0 {name=MDUMP
W="tcleval([device_width $::injection_w $::injection_fingers])"
L="tcleval([device_length $::injection_l])"
nf="tcleval($::injection_fingers)"
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 560 140 0 0 {name=p40 lab=VDD}
C {lab_pin.sym} 640 140 0 1 {name=p41 lab=VDD}
C {lab_pin.sym} 620 90 0 1 {name=p42 lab=VDD}
C {lab_pin.sym} 620 190 0 1 {name=p43 lab=QP}
C {sky130_fd_pr/pfet_01v8.sym} 800 140 0 0 {name=MDUMN
W="tcleval([device_width $::injection_w $::injection_fingers])"
L="tcleval([device_length $::injection_l])"
nf="tcleval($::injection_fingers)"
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 760 140 0 0 {name=p45 lab=VDD}
C {lab_pin.sym} 840 140 0 1 {name=p46 lab=VDD}
C {lab_pin.sym} 820 90 0 1 {name=p47 lab=VDD}
C {lab_pin.sym} 820 190 0 1 {name=p48 lab=QN}
T {DECAP FILLER} 80 260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=MDECAP
W="tcleval([device_width $::decap_w $::decap_fingers])"
L="tcleval([device_length $::decap_l])"
nf="tcleval($::decap_fingers)"
mult="tcleval($::decap_count)"
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 160 340 0 0 {name=p51 lab=VDD}
C {lab_pin.sym} 240 340 0 1 {name=p52 lab=VSS}
C {lab_pin.sym} 220 290 0 1 {name=p53 lab=VSS}
C {lab_pin.sym} 220 390 0 1 {name=p54 lab=VSS}
