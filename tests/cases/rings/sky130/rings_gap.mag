magic
tech sky130A
magscale 1 2
timestamp 1798039717
<< checkpaint >>
rect -1490 -1471 3488 1924
use ring_cut  ring_cut_0
timestamp 1798039717
transform 1 0 -180 0 1 -161
box -50 -50 2408 825
use vco_tail_i  vco_tail_i_0
timestamp 1798039717
transform 1 0 0 0 1 0
box -112 -93 2110 546
<< end >>
