magic
tech ihp-sg13g2
timestamp 1798039724
<< checkpaint >>
rect -1030 -1030 3382 1938
<< psubdiff >>
rect -30 931 2382 938
rect -30 915 -18 931
rect 2370 915 2382 931
rect -30 908 2382 915
rect -30 897 0 908
rect -30 11 -23 897
rect -7 11 0 897
rect -30 0 0 11
rect 2352 897 2382 908
rect 2352 11 2359 897
rect 2375 11 2382 897
rect 2352 0 2382 11
rect -30 -7 2382 0
rect -30 -23 -18 -7
rect 2370 -23 2382 -7
rect -30 -30 2382 -23
<< psubdiffcont >>
rect -18 915 2370 931
rect -23 11 -7 897
rect 2359 11 2375 897
rect -18 -23 2370 -7
<< metal1 >>
rect -23 915 -18 931
rect 2370 915 2375 931
rect -23 897 -7 915
rect -23 -7 -7 11
rect 2359 897 2375 915
rect 2359 -7 2375 11
rect -23 -23 -18 -7
rect 2370 -23 2375 -7
<< labels >>
flabel metal1 -23 -23 2375 -7 0 FreeSans 80 0 0 0 VSS
port 1 nsew
<< end >>
