magic
tech ihp-sg13g2
timestamp 1798039724
<< checkpaint >>
rect 2701 1332 5009 2701
rect -1112 -1051 5009 1332
rect -1112 -1098 2762 -1051
use ring_smallest  ring_smallest_0
timestamp 1798039724
transform 1 0 -82 0 1 -68
box -30 -30 1844 400
use vco_tail_i  vco_tail_i_0
timestamp 1798039724
transform 1 0 0 0 1 0
box -51 -37 1701 271
use vco_tail_q  vco_tail_q_0
timestamp 1798039724
transform 0 1 3738 1 0 0
box -51 -37 1701 271
<< end >>
