magic
tech sky130A
magscale 1 2
timestamp 1798039717
<< checkpaint >>
rect -1310 -1310 3668 2085
<< psubdiff >>
rect -50 817 2358 825
rect -50 783 -26 817
rect -50 775 2358 783
rect -50 745 0 775
rect -50 30 -42 745
rect -8 30 0 745
rect -50 0 0 30
rect 2358 745 2408 775
rect 2358 30 2366 745
rect 2400 30 2408 745
rect 2358 0 2408 30
rect -50 -8 2408 0
rect -50 -42 -26 -8
rect 2384 -42 2408 -8
rect -50 -50 2408 -42
<< psubdiffcont >>
rect -26 783 2358 817
rect -42 30 -8 745
rect 2366 30 2400 745
rect -26 -42 2384 -8
<< locali >>
rect -42 817 -8 823
rect 2366 817 2400 823
rect -48 783 -26 817
rect 2384 783 2406 817
rect -42 745 -8 783
rect -42 -8 -8 30
rect 2366 745 2400 783
rect 2366 -8 2400 30
rect -48 -42 -26 -8
rect 2384 -42 2406 -8
rect -42 -48 -8 -42
rect 2366 -48 2400 -42
<< viali >>
rect -26 783 2358 817
rect 2358 783 2384 817
rect -42 30 -8 745
rect 2366 30 2400 745
rect -26 -42 2384 -8
<< metal1 >>
rect -48 817 2406 823
rect -48 783 -26 817
rect 2384 783 2406 817
rect -48 777 2406 783
rect -48 745 -2 777
rect -48 30 -42 745
rect -8 30 -2 745
rect -48 -2 -2 30
rect 2360 745 2406 777
rect 2360 30 2366 745
rect 2400 30 2406 745
rect 2360 -2 2406 30
rect -48 -8 2406 -2
rect -48 -42 -26 -8
rect 2384 -42 2406 -8
rect -48 -48 2406 -42
<< labels >>
flabel metal1 -48 -48 2406 -2 0 FreeSans 2 0 0 0 VSS
port 1 nsew
<< end >>
