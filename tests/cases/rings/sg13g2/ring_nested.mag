magic
tech ihp-sg13g2
timestamp 1798039724
<< checkpaint >>
rect -1030 -1030 2946 1502
<< psubdiff >>
rect -30 495 1946 502
rect -30 479 -18 495
rect 1934 479 1946 495
rect -30 472 1946 479
rect -30 461 0 472
rect -30 11 -23 461
rect -7 11 0 461
rect -30 0 0 11
rect 1916 461 1946 472
rect 1916 11 1923 461
rect 1939 11 1946 461
rect 1916 0 1946 11
rect -30 -7 1946 0
rect -30 -23 -18 -7
rect 1934 -23 1946 -7
rect -30 -30 1946 -23
<< psubdiffcont >>
rect -18 479 1934 495
rect -23 11 -7 461
rect 1923 11 1939 461
rect -18 -23 1934 -7
<< metal1 >>
rect -23 479 -18 495
rect 1934 479 1939 495
rect -23 461 -7 479
rect -23 -7 -7 11
rect 1923 461 1939 479
rect 1923 -7 1939 11
rect -23 -23 -18 -7
rect 1934 -23 1939 -7
<< labels >>
flabel metal1 -23 -23 1939 -7 0 FreeSans 80 0 0 0 VSS
port 1 nsew
<< end >>
