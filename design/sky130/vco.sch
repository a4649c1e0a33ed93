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
N -280 340 -280 310 {}
N -280 310 -280 280 {}
N -280 460 -280 490 {}
N -280 490 -280 520 {}
N -280 370 -280 400 {}
N -280 400 -280 430 {}
N -320 340 -340 340 {}
N -340 340 -340 400 {}
N -340 400 -340 460 {}
N -340 460 -320 460 {}
N -460 400 -340 400 {}
N -280 400 -200 400 {}
N -200 400 -140 400 {}
N -140 400 -140 500 {}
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
N -140 500 -60 500 {}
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
C {ipin.sym} -460 400 0 0 {name=p_INJENB lab=INJENB}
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
C {lab_pin.sym} 0 -140 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 0 120 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 440 -140 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 440 120 0 1 {name=l6 lab=VSS}
C {lab_wire.sym} 220 -20 0 0 {name=w2 lab=IP}
C {lab_wire.sym} 220 20 0 0 {name=w3 lab=IN}
C {lab_wire.sym} 440 -200 0 0 {name=w4 lab=QP}
C {lab_wire.sym} 440 -240 0 0 {name=w5 lab=QN}
T {INJECTION ENABLE INVERTER} -460 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 340 0 0 {name=MINVP
W="tcleval([device_width $::inverter_pmos_w 1])"
L="tcleval([device_length $::inverter_l])"
nf="tcleval(1)"
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 460 0 0 {name=MINVN
W="tcleval([device_width $::inverter_nmos_w 1])"
L="tcleval([device_length $::inverter_l])"
nf="tcleval(1)"
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -280 280 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -280 520 0 1 {name=l8 lab=VSS}
C {lab_wire.sym} -200 400 0 0 {name=w6 lab=INJEN}
T {INJECTION PASS DEVICES} -80 240 0 0 0.4 0.4 {}
T {Q DUMMIES} 480 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=MINJP
W="tcleval([device_width $::injection_w $::injection_fingers])"
L="tcleval([device_length $::injection_l])"
nf="tcleval($::injection_fingers)"
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 460 0 0 {name=l9 lab=IP}
C {lab_pin.sym} 26 440 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 380 0 0 {name=MINJN
W="tcleval([device_width $::injection_w $::injection_fingers])"
L="tcleval([device_length $::injection_l])"
nf="tcleval($::injection_fingers)"
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 260 460 0 0 {name=l11 lab=IN}
C {lab_pin.sym} 266 440 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 380 0 0 {name=MDUMP
W="tcleval([device_width $::injection_w $::injection_fingers])"
L="tcleval([device_length $::injection_l])"
nf="tcleval($::injection_fingers)"
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 580 460 0 0 {name=l13 lab=QP}
C {lab_pin.sym} 586 440 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 380 0 0 {name=MDUMN
W="tcleval([device_width $::injection_w $::injection_fingers])"
L="tcleval([device_length $::injection_l])"
nf="tcleval($::injection_fingers)"
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 460 0 0 {name=l15 lab=QN}
C {lab_pin.sym} 826 440 0 1 {name=l16 lab=VSS}
T {DECAP FILLER} 720 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=MDECAP
W="tcleval([device_width $::decap_w $::decap_fingers])"
L="tcleval([device_length $::decap_l])"
nf="tcleval($::decap_fingers)"
mult="tcleval($::decap_count)"
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 740 -80 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 820 -140 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 820 -20 0 1 {name=l19 lab=VSS}
