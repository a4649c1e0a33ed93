magic
tech sky130A
magscale 1 2
timestamp 1798039717
<< checkpaint >>
rect -1260 -1260 2496 3731
<< nmos >>
rect 84 1358 1084 2358
rect 84 131 1084 1131
<< ndiff >>
rect 27 2350 84 2358
rect 27 1366 39 2350
rect 73 1366 84 2350
rect 27 1358 84 1366
rect 1084 2350 1141 2358
rect 1084 1366 1095 2350
rect 1129 1366 1141 2350
rect 1084 1358 1141 1366
rect 27 1123 84 1131
rect 27 139 39 1123
rect 73 139 84 1123
rect 27 131 84 139
rect 1084 1123 1141 1131
rect 1084 139 1095 1123
rect 1129 139 1141 1123
rect 1084 131 1141 139
<< ndiffc >>
rect 39 1366 73 2350
rect 1095 1366 1129 2350
rect 39 139 73 1123
rect 1095 139 1129 1123
<< psubdiff >>
rect 27 1296 1135 1304
rect 27 1262 51 1296
rect 1111 1262 1135 1296
rect 27 1254 1135 1262
rect 27 69 1135 77
rect 27 35 51 69
rect 1111 35 1135 69
rect 27 27 1135 35
<< psubdiffcont >>
rect 51 1262 1111 1296
rect 51 35 1111 69
<< poly >>
rect 84 2434 1084 2444
rect 84 2400 119 2434
rect 1068 2400 1084 2434
rect 84 2358 1084 2400
rect 84 1332 1084 1358
rect 84 1207 1084 1217
rect 84 1173 119 1207
rect 1068 1173 1084 1207
rect 84 1131 1084 1173
rect 84 105 1084 131
<< polycont >>
rect 119 2400 1068 2434
rect 119 1173 1068 1207
<< locali >>
rect 103 2400 119 2434
rect 1068 2400 1084 2434
rect 39 2350 73 2366
rect 39 1350 73 1366
rect 1095 2350 1129 2366
rect 1095 1350 1129 1366
rect 35 1262 51 1296
rect 1111 1262 1127 1296
rect 103 1173 119 1207
rect 1068 1173 1084 1207
rect 39 1123 73 1139
rect 39 123 73 139
rect 1095 1123 1129 1139
rect 1095 123 1129 139
rect 35 35 51 69
rect 1111 35 1127 69
<< viali >>
rect 119 2400 1068 2434
rect 39 1366 73 2350
rect 1095 1366 1129 2350
rect 51 1262 1111 1296
rect 119 1173 1068 1207
rect 39 139 73 1123
rect 1095 139 1129 1123
rect 51 35 1111 69
<< metal1 >>
rect 0 2434 1236 2471
rect 0 2425 119 2434
rect 107 2400 119 2425
rect 1068 2425 1236 2434
rect 1068 2400 1209 2425
rect 107 2394 1209 2400
rect 33 2350 79 2362
rect 33 1366 39 2350
rect 73 1366 79 2350
rect 33 1302 79 1366
rect 1089 2350 1135 2362
rect 1089 1366 1095 2350
rect 1129 1366 1135 2350
rect 1089 1302 1135 1366
rect 27 1296 1135 1302
rect 27 1262 51 1296
rect 1111 1262 1135 1296
rect 27 1256 1135 1262
rect 33 1123 79 1256
rect 1163 1213 1209 2394
rect 107 1207 1209 1213
rect 107 1173 119 1207
rect 1068 1173 1209 1207
rect 107 1167 1209 1173
rect 33 139 39 1123
rect 73 139 79 1123
rect 33 75 79 139
rect 1089 1123 1135 1135
rect 1089 139 1095 1123
rect 1129 139 1135 1123
rect 1089 75 1135 139
rect 0 69 1236 75
rect 0 35 51 69
rect 1111 35 1236 69
rect 0 0 1236 35
<< labels >>
flabel metal1 0 0 1236 75 0 FreeSans 2 0 0 0 VSS
port 2 nsew
flabel metal1 0 2425 1236 2471 0 FreeSans 2 0 0 0 VDD
port 1 nsew
<< end >>
