magic
tech ihp-sg13g2
timestamp 1798039724
<< checkpaint >>
rect -1381 -1367 3031 1601
use ring_far  ring_far_0
timestamp 1798039724
transform 1 0 -351 0 1 -337
box -30 -30 2382 938
use vco_tail_i  vco_tail_i_0
timestamp 1798039724
transform 1 0 0 0 1 0
box -51 -37 1701 271
<< end >>
