magic
tech ihp-sg13g2
timestamp 1798039724
<< checkpaint >>
rect -1030 -1030 2844 1400
<< psubdiff >>
rect -30 393 1844 400
rect -30 377 -18 393
rect 1832 377 1844 393
rect -30 370 1844 377
rect -30 359 0 370
rect -30 11 -23 359
rect -7 11 0 359
rect -30 0 0 11
rect 1814 359 1844 370
rect 1814 11 1821 359
rect 1837 11 1844 359
rect 1814 0 1844 11
rect -30 -7 1844 0
rect -30 -23 -18 -7
rect 1832 -23 1844 -7
rect -30 -30 1844 -23
<< psubdiffcont >>
rect -18 377 1832 393
rect -23 11 -7 359
rect 1821 11 1837 359
rect -18 -23 1832 -7
<< metal1 >>
rect -23 377 -18 393
rect 1832 377 1837 393
rect -23 359 -7 377
rect -23 -7 -7 11
rect 1821 359 1837 377
rect 1821 -7 1837 11
rect -23 -23 -18 -7
rect 1832 -23 1837 -7
<< labels >>
flabel metal1 -23 -23 1837 -7 0 FreeSans 80 0 0 0 VSS
port 1 nsew
<< end >>
