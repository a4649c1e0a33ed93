magic
tech sky130A
magscale 1 2
timestamp 1798039717
<< checkpaint >>
rect -1721 -1702 3719 2155
use ring_band_inside  ring_band_inside_0
timestamp 1798039717
transform 1 0 -411 0 1 -392
box -50 -50 2870 1287
use vco_tail_i  vco_tail_i_0
timestamp 1798039717
transform 1 0 0 0 1 0
box -112 -93 2110 546
<< end >>
