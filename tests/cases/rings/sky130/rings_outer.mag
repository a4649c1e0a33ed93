magic
tech sky130A
magscale 1 2
timestamp 1798039717
<< checkpaint >>
rect -2022 -2003 4020 2456
use ring_far  ring_far_0
timestamp 1798039717
transform 1 0 -712 0 1 -693
box -50 -50 3472 1889
use vco_tail_i  vco_tail_i_0
timestamp 1798039717
transform 1 0 0 0 1 0
box -112 -93 2110 546
<< end >>
