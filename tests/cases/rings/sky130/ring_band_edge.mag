magic
tech sky130A
magscale 1 2
timestamp 1798039717
<< checkpaint >>
rect -1310 -1310 4132 2549
<< psubdiff >>
rect -50 1281 2872 1289
rect -50 1247 -26 1281
rect 2848 1247 2872 1281
rect -50 1239 2872 1247
rect -50 1209 0 1239
rect -50 30 -42 1209
rect -8 30 0 1209
rect -50 0 0 30
rect 2822 1209 2872 1239
rect 2822 30 2830 1209
rect 2864 30 2872 1209
rect 2822 0 2872 30
rect -50 -8 2872 0
rect -50 -42 -26 -8
rect 2848 -42 2872 -8
rect -50 -50 2872 -42
<< psubdiffcont >>
rect -26 1247 2848 1281
rect -42 30 -8 1209
rect 2830 30 2864 1209
rect -26 -42 2848 -8
<< locali >>
rect -42 1281 -8 1287
rect 2830 1281 2864 1287
rect -48 1247 -26 1281
rect 2848 1247 2870 1281
rect -42 1209 -8 1247
rect -42 -8 -8 30
rect 2830 1209 2864 1247
rect 2830 -8 2864 30
rect -48 -42 -26 -8
rect 2848 -42 2870 -8
rect -42 -48 -8 -42
rect 2830 -48 2864 -42
<< viali >>
rect -26 1247 2848 1281
rect -42 30 -8 1209
rect 2830 30 2864 1209
rect -26 -42 2848 -8
<< metal1 >>
rect -48 1281 2870 1287
rect -48 1247 -26 1281
rect 2848 1247 2870 1281
rect -48 1241 2870 1247
rect -48 1209 -2 1241
rect -48 30 -42 1209
rect -8 30 -2 1209
rect -48 -2 -2 30
rect 2824 1209 2870 1241
rect 2824 30 2830 1209
rect 2864 30 2870 1209
rect 2824 -2 2870 30
rect -48 -8 2870 -2
rect -48 -42 -26 -8
rect 2848 -42 2870 -8
rect -48 -48 2870 -42
<< labels >>
flabel metal1 -48 -48 2870 -2 0 FreeSans 2 0 0 0 VSS
port 1 nsew
<< end >>
