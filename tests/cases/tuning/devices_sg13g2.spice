* kit devices of the bench as linear stand-ins
.subckt sg13_lv_nmos d g s b w=1 l=1 ng=1
Rchannel d s 200k
Cgate g s 2f
.ends
.subckt sg13_lv_pmos d g s b w=1 l=1 ng=1
Rchannel d s 200k
Cgate g s 2f
.ends
