magic
tech sky130A
magscale 1 2
timestamp 1798039717
<< checkpaint >>
rect -1310 -1310 4130 2547
<< psubdiff >>
rect -50 1279 2870 1287
rect -50 1245 -26 1279
rect 2846 1245 2870 1279
rect -50 1237 2870 1245
rect -50 1207 0 1237
rect -50 30 -42 1207
rect -8 30 0 1207
rect -50 0 0 30
rect 2820 1207 2870 1237
rect 2820 30 2828 1207
rect 2862 30 2870 1207
rect 2820 0 2870 30
rect -50 -8 2870 0
rect -50 -42 -26 -8
rect 2846 -42 2870 -8
rect -50 -50 2870 -42
<< psubdiffcont >>
rect -26 1245 2846 1279
rect -42 30 -8 1207
rect 2828 30 2862 1207
rect -26 -42 2846 -8
<< locali >>
rect -42 1279 -8 1285
rect 2828 1279 2862 1285
rect -48 1245 -26 1279
rect 2846 1245 2868 1279
rect -42 1207 -8 1245
rect -42 -8 -8 30
rect 2828 1207 2862 1245
rect 2828 -8 2862 30
rect -48 -42 -26 -8
rect 2846 -42 2868 -8
rect -42 -48 -8 -42
rect 2828 -48 2862 -42
<< viali >>
rect -26 1245 2846 1279
rect -42 30 -8 1207
rect 2828 30 2862 1207
rect -26 -42 2846 -8
<< metal1 >>
rect -48 1279 2868 1285
rect -48 1245 -26 1279
rect 2846 1245 2868 1279
rect -48 1239 2868 1245
rect -48 1207 -2 1239
rect -48 30 -42 1207
rect -8 30 -2 1207
rect -48 -2 -2 30
rect 2822 1207 2868 1239
rect 2822 30 2828 1207
rect 2862 30 2868 1207
rect 2822 -2 2868 30
rect -48 -8 2868 -2
rect -48 -42 -26 -8
rect 2846 -42 2868 -8
rect -48 -48 2868 -42
<< labels >>
flabel metal1 -48 -48 2868 -2 0 FreeSans 2 0 0 0 VSS
port 1 nsew
<< end >>
