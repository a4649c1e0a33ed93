magic
tech sky130A
magscale 1 2
timestamp 1798039717
<< checkpaint >>
rect -1722 -1703 3720 2156
use ring_band_edge  ring_band_edge_0
timestamp 1798039717
transform 1 0 -412 0 1 -393
box -50 -50 2872 1289
use vco_tail_i  vco_tail_i_0
timestamp 1798039717
transform 1 0 0 0 1 0
box -112 -93 2110 546
<< end >>
