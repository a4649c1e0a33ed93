magic
tech ihp-sg13g2
timestamp 1798039724
<< checkpaint >>
rect 751 1271 3367 2095
rect -1051 -1037 3367 1271
rect 751 -1137 3367 -1037
use filler  filler_0
timestamp 1798039724
transform 1 0 1751 0 1 -137
box 0 0 616 1232
use vco_tail_i  vco_tail_i_0
timestamp 1798039724
transform 1 0 0 0 1 0
box -51 -37 1701 271
<< end >>
