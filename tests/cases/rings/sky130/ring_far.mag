magic
tech sky130A
magscale 1 2
timestamp 1798039717
<< checkpaint >>
rect -1310 -1310 4732 3149
<< psubdiff >>
rect -50 1881 3472 1889
rect -50 1847 -26 1881
rect 3448 1847 3472 1881
rect -50 1839 3472 1847
rect -50 1809 0 1839
rect -50 30 -42 1809
rect -8 30 0 1809
rect -50 0 0 30
rect 3422 1809 3472 1839
rect 3422 30 3430 1809
rect 3464 30 3472 1809
rect 3422 0 3472 30
rect -50 -8 3472 0
rect -50 -42 -26 -8
rect 3448 -42 3472 -8
rect -50 -50 3472 -42
<< psubdiffcont >>
rect -26 1847 3448 1881
rect -42 30 -8 1809
rect 3430 30 3464 1809
rect -26 -42 3448 -8
<< locali >>
rect -42 1881 -8 1887
rect 3430 1881 3464 1887
rect -48 1847 -26 1881
rect 3448 1847 3470 1881
rect -42 1809 -8 1847
rect -42 -8 -8 30
rect 3430 1809 3464 1847
rect 3430 -8 3464 30
rect -48 -42 -26 -8
rect 3448 -42 3470 -8
rect -42 -48 -8 -42
rect 3430 -48 3464 -42
<< viali >>
rect -26 1847 3448 1881
rect -42 30 -8 1809
rect 3430 30 3464 1809
rect -26 -42 3448 -8
<< metal1 >>
rect -48 1881 3470 1887
rect -48 1847 -26 1881
rect 3448 1847 3470 1881
rect -48 1841 3470 1847
rect -48 1809 -2 1841
rect -48 30 -42 1809
rect -8 30 -2 1809
rect -48 -2 -2 30
rect 3424 1809 3470 1841
rect 3424 30 3430 1809
rect 3464 30 3470 1809
rect 3424 -2 3470 30
rect -48 -8 3470 -2
rect -48 -42 -26 -8
rect 3448 -42 3470 -8
rect -48 -48 3470 -42
<< labels >>
flabel metal1 -48 -48 3470 -2 0 FreeSans 2 0 0 0 VSS
port 1 nsew
<< end >>
