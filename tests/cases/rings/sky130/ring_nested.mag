magic
tech sky130A
magscale 1 2
timestamp 1798039717
<< checkpaint >>
rect -1310 -1310 3876 2293
<< psubdiff >>
rect -50 1025 2616 1033
rect -50 991 -26 1025
rect 2592 991 2616 1025
rect -50 983 2616 991
rect -50 953 0 983
rect -50 30 -42 953
rect -8 30 0 953
rect -50 0 0 30
rect 2566 953 2616 983
rect 2566 30 2574 953
rect 2608 30 2616 953
rect 2566 0 2616 30
rect -50 -8 2616 0
rect -50 -42 -26 -8
rect 2592 -42 2616 -8
rect -50 -50 2616 -42
<< psubdiffcont >>
rect -26 991 2592 1025
rect -42 30 -8 953
rect 2574 30 2608 953
rect -26 -42 2592 -8
<< locali >>
rect -42 1025 -8 1031
rect 2574 1025 2608 1031
rect -48 991 -26 1025
rect 2592 991 2614 1025
rect -42 953 -8 991
rect -42 -8 -8 30
rect 2574 953 2608 991
rect 2574 -8 2608 30
rect -48 -42 -26 -8
rect 2592 -42 2614 -8
rect -42 -48 -8 -42
rect 2574 -48 2608 -42
<< viali >>
rect -26 991 2592 1025
rect -42 30 -8 953
rect 2574 30 2608 953
rect -26 -42 2592 -8
<< metal1 >>
rect -48 1025 2614 1031
rect -48 991 -26 1025
rect 2592 991 2614 1025
rect -48 985 2614 991
rect -48 953 -2 985
rect -48 30 -42 953
rect -8 30 -2 953
rect -48 -2 -2 30
rect 2568 953 2614 985
rect 2568 30 2574 953
rect 2608 30 2614 953
rect 2568 -2 2614 30
rect -48 -8 2614 -2
rect -48 -42 -26 -8
rect 2592 -42 2614 -8
rect -48 -48 2614 -42
<< labels >>
flabel metal1 -48 -48 2614 -2 0 FreeSans 2 0 0 0 VSS
port 1 nsew
<< end >>
