magic
tech ihp-sg13g2
timestamp 1798039724
<< checkpaint >>
rect -1030 -1030 3081 1637
<< psubdiff >>
rect -30 630 2081 637
rect -30 614 -18 630
rect 2069 614 2081 630
rect -30 607 2081 614
rect -30 596 0 607
rect -30 11 -23 596
rect -7 11 0 596
rect -30 0 0 11
rect 2051 596 2081 607
rect 2051 11 2058 596
rect 2074 11 2081 596
rect 2051 0 2081 11
rect -30 -7 2081 0
rect -30 -23 -18 -7
rect 2069 -23 2081 -7
rect -30 -30 2081 -23
<< psubdiffcont >>
rect -18 614 2069 630
rect -23 11 -7 596
rect 2058 11 2074 596
rect -18 -23 2069 -7
<< metal1 >>
rect -23 614 -18 630
rect 2069 614 2074 630
rect -23 596 -7 614
rect -23 -7 -7 11
rect 2058 596 2074 614
rect 2058 -7 2074 11
rect -23 -23 -18 -7
rect 2069 -23 2074 -7
<< labels >>
flabel metal1 -23 -23 2074 -7 0 FreeSans 80 0 0 0 VSS
port 1 nsew
<< end >>
