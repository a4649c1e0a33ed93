magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798039724
<< checkpaint >>
rect -2461 -2433 5761 2901
use ring_band_inside  ring_band_inside_0
timestamp 1798039724
transform 1 0 -401 0 1 -373
box -60 -60 4162 1274
use vco_tail_i  vco_tail_i_0
timestamp 1798039724
transform 1 0 0 0 1 0
box -102 -74 3402 542
<< end >>
