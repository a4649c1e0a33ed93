magic
tech ihp-sg13g2
timestamp 1798039724
<< checkpaint >>
rect -1112 -1098 2762 1332
use ring_cut  ring_cut_0
timestamp 1798039724
transform 1 0 -82 0 1 -68
box -30 -30 1844 400
use vco_tail_i  vco_tail_i_0
timestamp 1798039724
transform 1 0 0 0 1 0
box -51 -37 1701 271
<< end >>
