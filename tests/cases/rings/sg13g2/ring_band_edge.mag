magic
tech ihp-sg13g2
timestamp 1798039724
<< checkpaint >>
rect -1030 -1030 3082 1638
<< psubdiff >>
rect -30 631 2082 638
rect -30 615 -18 631
rect 2070 615 2082 631
rect -30 608 2082 615
rect -30 597 0 608
rect -30 11 -23 597
rect -7 11 0 597
rect -30 0 0 11
rect 2052 597 2082 608
rect 2052 11 2059 597
rect 2075 11 2082 597
rect 2052 0 2082 11
rect -30 -7 2082 0
rect -30 -23 -18 -7
rect 2070 -23 2082 -7
rect -30 -30 2082 -23
<< psubdiffcont >>
rect -18 615 2070 631
rect -23 11 -7 597
rect 2059 11 2075 597
rect -18 -23 2070 -7
<< metal1 >>
rect -23 615 -18 631
rect 2070 615 2075 631
rect -23 597 -7 615
rect -23 -7 -7 11
rect 2059 597 2075 615
rect 2059 -7 2075 11
rect -23 -23 -18 -7
rect 2070 -23 2075 -7
<< labels >>
flabel metal1 -23 -23 2075 -7 0 FreeSans 80 0 0 0 VSS
port 1 nsew
<< end >>
