magic
tech ihp-sg13g2
timestamp 1798039724
<< checkpaint >>
rect -1231 -1217 2881 1451
use ring_band_edge  ring_band_edge_0
timestamp 1798039724
transform 1 0 -201 0 1 -187
box -30 -30 2082 638
use vco_tail_i  vco_tail_i_0
timestamp 1798039724
transform 1 0 0 0 1 0
box -51 -37 1701 271
<< end >>
