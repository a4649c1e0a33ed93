magic
tech sky130A
magscale 1 2
timestamp 1798039717
<< checkpaint >>
rect 950 1806 4706 3438
rect -1372 -1353 4706 1806
rect 950 -1553 4706 -1353
use filler  filler_0
timestamp 1798039717
transform 1 0 2210 0 1 -293
box 0 0 1236 2471
use vco_tail_i  vco_tail_i_0
timestamp 1798039717
transform 1 0 0 0 1 0
box -112 -93 2110 546
<< end >>
