* kit devices of the bench as linear stand-ins
.subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1 nf=1
Rchannel d s 200k
Cgate g s 2f
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b W=1 L=1 nf=1
Rchannel d s 200k
Cgate g s 2f
.ends
