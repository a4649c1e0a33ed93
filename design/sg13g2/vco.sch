v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 0 -80 0 -140 {}
N 0 80 0 120 {}
N 440 -80 440 -140 {}
N 440 80 440 120 {}
N 80 -20 220 -20 {}
N 220 -20 360 -20 {}
N 80 20 220 20 {}
N 220 20 360 20 {}
N 520 -20 600 -20 {}
N 600 -20 600 -200 {}
N 600 -200 440 -200 {}
N 440 -200 260 -200 {}
N 180 -240 -200 -240 {}
N -200 -240 -200 20 {}
N -200 20 -80 20 {}
N 520 20 640 20 {}
N 640 20 640 -240 {}
N 640 -240 440 -240 {}
N 440 -240 260 -240 {}
N 180 -200 -160 -200 {}
N -160 -200 -160 -20 {}
N -160 -20 -80 -20 {}
N -300 160 -120 160 {}
N -120 160 320 160 {}
N -80 40 -120 40 {}
N -120 40 -120 160 {}
N 360 40 320 40 {}
N 320 40 320 160 {}
N 20 350 20 320 {}
N 20 320 -80 320 {}
N 20 410 20 460 {}
N 20 380 26 380 {}
N 26 380 26 440 {}
N -20 380 -60 380 {}
N -60 380 -60 500 {}
N 260 350 260 320 {}
N 260 320 160 320 {}
N 260 410 260 460 {}
N 260 380 266 380 {}
N 266 380 266 440 {}
N 220 380 180 380 {}
N 180 380 180 500 {}
N 580 350 580 320 {}
N 580 320 480 320 {}
N 580 410 580 460 {}
N 580 380 586 380 {}
N 586 380 586 440 {}
N 540 380 500 380 {}
N 500 380 500 500 {}
N 820 350 820 320 {}
N 820 320 720 320 {}
N 820 410 820 460 {}
N 820 380 826 380 {}
N 826 380 826 440 {}
N 780 380 740 380 {}
N 740 380 740 500 {}
N -200 500 -60 500 {}
N -60 500 180 500 {}
N 180 500 500 500 {}
N 500 500 740 500 {}
N 780 -80 740 -80 {}
N 820 -110 820 -140 {}
N 820 -80 820 -50 {}
N 820 -50 820 -20 {}
N 260 -200 180 -240 {}
N 260 -240 180 -200 {}
C {iopin.sym} -520 -240 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -520 -200 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -300 160 0 0 {name=p_IBIAS lab=IBIAS}
C {ipin.sym} -200 500 0 0 {name=p_INJENB lab=INJENB}
C {ipin.sym} -80 320 0 0 {name=p_INJP lab=INJP}
C {ipin.sym} 160 320 0 0 {name=p_INJN lab=INJN}
C {ipin.sym} 480 320 0 0 {name=p_INJDP lab=INJDP}
C {ipin.sym} 720 320 0 0 {name=p_INJDN lab=INJDN}
C {opin.sym} -520 -120 0 0 {name=p_IP lab=IP}
C {opin.sym} -520 -80 0 0 {name=p_IN lab=IN}
C {opin.sym} -520 -40 0 0 {name=p_QP lab=QP}
C {opin.sym} -520 0 0 0 {name=p_QN lab=QN}
T {RING} -200 -330 0 0 0.4 0.4 {}
T {crossed link, QP into INN and QN into INP} 40 -300 0 0 0.3 0.3 {}
C {delay_cell.sym} 0 0 0 0 {name=XI}
C {delay_cell.sym} 440 0 0 0 {name=XQ}
C {lab_pin.sym} 0 -140 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 0 120 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 440 -140 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 440 120 0 1 {name=l25 lab=VSS}
C {lab_wire.sym} 220 -20 0 0 {name=w8 lab=IP}
C {lab_wire.sym} 220 20 0 0 {name=w9 lab=IN}
C {lab_wire.sym} 440 -200 0 0 {name=w10 lab=QP}
C {lab_wire.sym} 440 -240 0 0 {name=w11 lab=QN}
T {INJECTION PASS DEVICES} -80 240 0 0 0.4 0.4 {}
T {Q DUMMIES} 480 240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=MINJP
w="tcleval([device_width $::injection_w $::injection_fingers])"
l="tcleval([device_length $::injection_l])"
ng="tcleval($::injection_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 460 0 0 {name=l26 lab=IP}
C {lab_pin.sym} 26 440 0 1 {name=l27 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 380 0 0 {name=MINJN
w="tcleval([device_width $::injection_w $::injection_fingers])"
l="tcleval([device_length $::injection_l])"
ng="tcleval($::injection_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 260 460 0 0 {name=l28 lab=IN}
C {lab_pin.sym} 266 440 0 1 {name=l29 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 380 0 0 {name=MDUMP
w="tcleval([device_width $::injection_w $::injection_fingers])"
l="tcleval([device_length $::injection_l])"
ng="tcleval($::injection_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 580 460 0 0 {name=l30 lab=QP}
C {lab_pin.sym} 586 440 0 1 {name=l31 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 380 0 0 {name=MDUMN
w="tcleval([device_width $::injection_w $::injection_fingers])"
l="tcleval([device_length $::injection_l])"
ng="tcleval($::injection_fingers)"
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 460 0 0 {name=l32 lab=QN}
C {lab_pin.sym} 826 440 0 1 {name=l33 lab=VDD}
T {DECAP FILLER} 720 -180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -80 0 0 {name=MDECAP
w="tcleval([device_width $::decap_w $::decap_fingers])"
l="tcleval([device_length $::decap_l])"
ng="tcleval($::decap_fingers)"
m="tcleval($::decap_count)"
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -80 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 820 -140 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 -20 0 1 {name=l36 lab=VSS}
