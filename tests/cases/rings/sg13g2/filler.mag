magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798039724
<< checkpaint >>
rect -2000 -2000 3232 4464
<< nmos >>
rect 89 1365 1089 2365
rect 89 147 1089 1147
<< ndiff >>
rect 21 2351 89 2365
rect 21 1379 35 2351
rect 67 1379 89 2351
rect 21 1365 89 1379
rect 1089 2351 1157 2365
rect 1089 1379 1111 2351
rect 1143 1379 1157 2351
rect 1089 1365 1157 1379
rect 21 1133 89 1147
rect 21 161 35 1133
rect 67 161 89 1133
rect 21 147 89 161
rect 1089 1133 1157 1147
rect 1089 161 1111 1133
rect 1143 161 1157 1133
rect 1089 147 1157 161
<< ndiffc >>
rect 35 1379 67 2351
rect 1111 1379 1143 2351
rect 35 161 67 1133
rect 1111 161 1143 1133
<< psubdiff >>
rect 21 1285 1143 1299
rect 21 1253 35 1285
rect 1129 1253 1143 1285
rect 21 1239 1143 1253
rect 21 67 1143 81
rect 21 35 35 67
rect 1129 35 1143 67
rect 21 21 1143 35
<< psubdiffcont >>
rect 35 1253 1129 1285
rect 35 35 1129 67
<< poly >>
rect 89 2429 1089 2443
rect 89 2397 113 2429
rect 1075 2397 1089 2429
rect 89 2365 1089 2397
rect 89 1329 1089 1365
rect 89 1211 1089 1225
rect 89 1179 113 1211
rect 1075 1179 1089 1211
rect 89 1147 1089 1179
rect 89 111 1089 147
<< polycont >>
rect 113 2397 1075 2429
rect 113 1179 1075 1211
<< metal1 >>
rect 0 2432 1232 2464
rect 103 2429 1211 2432
rect 103 2397 113 2429
rect 1075 2397 1211 2429
rect 35 2351 67 2361
rect 35 1285 67 1379
rect 1111 2351 1143 2361
rect 1111 1285 1143 1379
rect 21 1253 35 1285
rect 1129 1253 1143 1285
rect 35 1133 67 1253
rect 1179 1211 1211 2397
rect 103 1179 113 1211
rect 1075 1179 1211 1211
rect 35 67 67 161
rect 1111 1133 1143 1143
rect 1111 67 1143 161
rect 0 35 35 67
rect 1129 35 1232 67
rect 0 0 1232 35
<< labels >>
flabel metal1 0 0 1232 67 0 FreeSans 160 0 0 0 VSS
port 2 nsew
flabel metal1 0 2432 1232 2464 0 FreeSans 160 0 0 0 VDD
port 1 nsew
<< end >>
