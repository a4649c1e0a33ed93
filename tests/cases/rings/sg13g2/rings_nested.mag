magic
tech ihp-sg13g2
timestamp 1798039724
<< checkpaint >>
rect -1163 -1149 2813 1383
use ring_nested  ring_nested_0
timestamp 1798039724
transform 1 0 -133 0 1 -119
box -30 -30 1946 502
use ring_smallest  ring_smallest_0
timestamp 1798039724
transform 1 0 -82 0 1 -68
box -30 -30 1844 400
use vco_tail_i  vco_tail_i_0
timestamp 1798039724
transform 1 0 0 0 1 0
box -51 -37 1701 271
<< end >>
