magic
tech sky130A
magscale 1 2
timestamp 1798039717
<< checkpaint >>
rect -1026 1804 3024 1806
rect -1047 1647 3045 1804
rect -1368 1645 3366 1647
rect -1372 -1351 3370 1645
rect -1368 -1353 3366 -1351
<< nmos >>
rect 57 0 157 294
rect 213 0 313 294
rect 369 0 469 294
rect 525 0 625 294
rect 681 0 781 294
rect 949 0 1049 294
rect 1217 0 1317 294
rect 1373 0 1473 294
rect 1529 0 1629 294
rect 1685 0 1785 294
rect 1841 0 1941 294
<< ndiff >>
rect 0 286 57 294
rect 0 8 12 286
rect 46 8 57 286
rect 0 0 57 8
rect 157 286 213 294
rect 157 8 168 286
rect 202 8 213 286
rect 157 0 213 8
rect 313 286 369 294
rect 313 8 324 286
rect 358 8 369 286
rect 313 0 369 8
rect 469 286 525 294
rect 469 8 480 286
rect 514 8 525 286
rect 469 0 525 8
rect 625 286 681 294
rect 625 8 636 286
rect 670 8 681 286
rect 625 0 681 8
rect 781 286 838 294
rect 781 8 792 286
rect 826 8 838 286
rect 781 0 838 8
rect 892 286 949 294
rect 892 8 904 286
rect 938 8 949 286
rect 892 0 949 8
rect 1049 286 1106 294
rect 1049 8 1060 286
rect 1094 8 1106 286
rect 1049 0 1106 8
rect 1160 286 1217 294
rect 1160 8 1172 286
rect 1206 8 1217 286
rect 1160 0 1217 8
rect 1317 286 1373 294
rect 1317 8 1328 286
rect 1362 8 1373 286
rect 1317 0 1373 8
rect 1473 286 1529 294
rect 1473 8 1484 286
rect 1518 8 1529 286
rect 1473 0 1529 8
rect 1629 286 1685 294
rect 1629 8 1640 286
rect 1674 8 1685 286
rect 1629 0 1685 8
rect 1785 286 1841 294
rect 1785 8 1796 286
rect 1830 8 1841 286
rect 1785 0 1841 8
rect 1941 286 1998 294
rect 1941 8 1952 286
rect 1986 8 1998 286
rect 1941 0 1998 8
<< ndiffc >>
rect 12 8 46 286
rect 168 8 202 286
rect 324 8 358 286
rect 480 8 514 286
rect 636 8 670 286
rect 792 8 826 286
rect 904 8 938 286
rect 1060 8 1094 286
rect 1172 8 1206 286
rect 1328 8 1362 286
rect 1484 8 1518 286
rect 1640 8 1674 286
rect 1796 8 1830 286
rect 1952 8 1986 286
<< psubdiff >>
rect -104 270 -54 294
rect -104 24 -96 270
rect -62 24 -54 270
rect -104 0 -54 24
rect 2052 270 2102 294
rect 2052 24 2060 270
rect 2094 24 2102 270
rect 2052 0 2102 24
<< psubdiffcont >>
rect -96 24 -62 270
rect 2060 24 2094 270
<< poly >>
rect 213 534 1785 544
rect 213 500 246 534
rect 280 500 402 534
rect 436 500 558 534
rect 592 500 714 534
rect 748 500 982 534
rect 1016 500 1250 534
rect 1284 500 1406 534
rect 1440 500 1562 534
rect 1596 500 1718 534
rect 1752 500 1785 534
rect 213 490 1785 500
rect -112 375 157 385
rect -112 341 -96 375
rect -62 341 157 375
rect -112 331 157 341
rect 57 294 157 331
rect 213 294 313 490
rect 369 294 469 490
rect 525 294 625 490
rect 681 294 781 490
rect 949 294 1049 490
rect 1217 294 1317 490
rect 1373 294 1473 490
rect 1529 294 1629 490
rect 1685 294 1785 490
rect 1841 375 2110 385
rect 1841 341 2060 375
rect 2094 341 2110 375
rect 1841 331 2110 341
rect 1841 294 1941 331
rect 57 -37 157 0
rect 213 -26 313 0
rect 369 -26 469 0
rect 525 -26 625 0
rect 681 -26 781 0
rect 949 -26 1049 0
rect 1217 -26 1317 0
rect 1373 -26 1473 0
rect 1529 -26 1629 0
rect 1685 -26 1785 0
rect -112 -47 157 -37
rect -112 -81 -96 -47
rect -62 -81 157 -47
rect -112 -91 157 -81
rect 1841 -37 1941 0
rect 1841 -47 2110 -37
rect 1841 -81 2060 -47
rect 2094 -81 2110 -47
rect 1841 -91 2110 -81
<< polycont >>
rect 246 500 280 534
rect 402 500 436 534
rect 558 500 592 534
rect 714 500 748 534
rect 982 500 1016 534
rect 1250 500 1284 534
rect 1406 500 1440 534
rect 1562 500 1596 534
rect 1718 500 1752 534
rect -96 341 -62 375
rect 2060 341 2094 375
rect -96 -81 -62 -47
rect 2060 -81 2094 -47
<< locali >>
rect 230 534 1768 542
rect 230 500 246 534
rect 280 500 402 534
rect 436 500 558 534
rect 592 500 714 534
rect 748 500 982 534
rect 1016 500 1250 534
rect 1284 500 1406 534
rect 1440 500 1562 534
rect 1596 500 1718 534
rect 1752 500 1768 534
rect 230 492 1768 500
rect -112 375 -46 383
rect -112 341 -96 375
rect -62 341 -46 375
rect -112 333 -46 341
rect 2044 375 2110 383
rect 2044 341 2060 375
rect 2094 341 2110 375
rect 2044 333 2110 341
rect -96 270 -62 333
rect -96 -39 -62 24
rect 12 286 46 302
rect 12 -8 46 8
rect 168 286 202 302
rect 168 -8 202 8
rect 324 286 358 302
rect 324 -8 358 8
rect 480 286 514 302
rect 480 -8 514 8
rect 636 286 670 302
rect 636 -8 670 8
rect 792 286 826 302
rect 792 -8 826 8
rect 904 286 938 302
rect 904 -8 938 8
rect 1060 286 1094 302
rect 1060 -8 1094 8
rect 1172 286 1206 302
rect 1172 -8 1206 8
rect 1328 286 1362 302
rect 1328 -8 1362 8
rect 1484 286 1518 302
rect 1484 -8 1518 8
rect 1640 286 1674 302
rect 1640 -8 1674 8
rect 1796 286 1830 302
rect 1796 -8 1830 8
rect 1952 286 1986 302
rect 1952 -8 1986 8
rect 2060 270 2094 333
rect 2060 -39 2094 24
rect -112 -47 -46 -39
rect -112 -81 -96 -47
rect -62 -81 -46 -47
rect -112 -89 -46 -81
rect 2044 -47 2110 -39
rect 2044 -81 2060 -47
rect 2094 -81 2110 -47
rect 2044 -89 2110 -81
<< viali >>
rect 246 500 280 534
rect 402 500 436 534
rect 558 500 592 534
rect 714 500 748 534
rect 982 500 1016 534
rect 1250 500 1284 534
rect 1406 500 1440 534
rect 1562 500 1596 534
rect 1718 500 1752 534
rect -96 341 -62 375
rect 2060 341 2094 375
rect -96 24 -62 270
rect 12 8 46 286
rect 168 8 202 286
rect 324 8 358 286
rect 480 8 514 286
rect 636 8 670 286
rect 792 8 826 286
rect 904 8 938 286
rect 1060 8 1094 286
rect 1172 8 1206 286
rect 1328 8 1362 286
rect 1484 8 1518 286
rect 1640 8 1674 286
rect 1796 8 1830 286
rect 1952 8 1986 286
rect 2060 24 2094 270
rect -96 -81 -62 -47
rect 2060 -81 2094 -47
<< metal1 >>
rect 234 534 1764 546
rect 234 500 246 534
rect 280 500 402 534
rect 436 500 558 534
rect 592 500 714 534
rect 748 500 982 534
rect 1016 500 1250 534
rect 1284 500 1406 534
rect 1440 500 1562 534
rect 1596 500 1718 534
rect 1752 500 1764 534
rect 234 488 1764 500
rect 315 454 367 460
rect -108 375 -50 387
rect -108 341 -96 375
rect -62 341 -50 375
rect -108 329 -50 341
rect 3 374 55 380
rect -102 270 -56 329
rect -102 24 -96 270
rect -62 24 -56 270
rect -102 -35 -56 24
rect 3 286 55 322
rect 3 8 12 286
rect 46 8 55 286
rect 3 -4 55 8
rect 159 374 211 380
rect 159 286 211 322
rect 159 8 168 286
rect 202 8 211 286
rect 159 -4 211 8
rect 315 286 367 402
rect 627 454 679 460
rect 315 8 324 286
rect 358 8 367 286
rect 315 -4 367 8
rect 471 374 523 380
rect 471 286 523 322
rect 471 8 480 286
rect 514 8 523 286
rect 471 -4 523 8
rect 627 286 679 402
rect 627 8 636 286
rect 670 8 679 286
rect 627 -4 679 8
rect 783 374 835 380
rect 783 286 835 322
rect 783 8 792 286
rect 826 8 835 286
rect 783 -4 835 8
rect 895 374 947 380
rect 895 286 947 322
rect 895 8 904 286
rect 938 8 947 286
rect 895 -4 947 8
rect 1051 286 1103 488
rect 1319 454 1371 460
rect 1051 8 1060 286
rect 1094 8 1103 286
rect 1051 -4 1103 8
rect 1163 374 1215 380
rect 1163 286 1215 322
rect 1163 8 1172 286
rect 1206 8 1215 286
rect 1163 -4 1215 8
rect 1319 286 1371 402
rect 1631 454 1683 460
rect 1319 8 1328 286
rect 1362 8 1371 286
rect 1319 -4 1371 8
rect 1475 374 1527 380
rect 1475 286 1527 322
rect 1475 8 1484 286
rect 1518 8 1527 286
rect 1475 -4 1527 8
rect 1631 286 1683 402
rect 1631 8 1640 286
rect 1674 8 1683 286
rect 1631 -4 1683 8
rect 1787 374 1839 380
rect 1787 286 1839 322
rect 1787 8 1796 286
rect 1830 8 1839 286
rect 1787 -4 1839 8
rect 1943 374 1995 380
rect 2048 375 2106 387
rect 2048 341 2060 375
rect 2094 341 2106 375
rect 2048 329 2106 341
rect 1943 286 1995 322
rect 1943 8 1952 286
rect 1986 8 1995 286
rect 1943 -4 1995 8
rect 2054 270 2100 329
rect 2054 24 2060 270
rect 2094 24 2100 270
rect 2054 -35 2100 24
rect -108 -47 -50 -35
rect -108 -81 -96 -47
rect -62 -81 -50 -47
rect -108 -93 -50 -81
rect 2048 -47 2106 -35
rect 2048 -81 2060 -47
rect 2094 -81 2106 -47
rect 2048 -93 2106 -81
<< via1 >>
rect 315 402 367 454
rect 3 322 55 374
rect 159 322 211 374
rect 627 402 679 454
rect 471 322 523 374
rect 783 322 835 374
rect 895 322 947 374
rect 1319 402 1371 454
rect 1163 322 1215 374
rect 1631 402 1683 454
rect 1475 322 1527 374
rect 1787 322 1839 374
rect 1943 322 1995 374
<< metal2 >>
rect 309 402 315 454
rect 367 402 627 454
rect 679 402 1319 454
rect 1371 402 1631 454
rect 1683 402 1689 454
rect -3 322 3 374
rect 55 322 159 374
rect 211 322 471 374
rect 523 322 783 374
rect 835 322 895 374
rect 947 322 1163 374
rect 1215 322 1475 374
rect 1527 322 1787 374
rect 1839 322 1943 374
rect 1995 322 2001 374
<< labels >>
flabel metal1 234 488 1764 546 0 FreeSans 2 0 0 0 REF
port 1 nsew
flabel metal2 -3 322 2001 374 0 FreeSans 2 0 0 0 S
port 3 nsew
flabel metal2 309 402 1689 454 0 FreeSans 2 0 0 0 OUT
port 2 nsew
flabel metal1 -102 -93 -56 387 0 FreeSans 2 0 0 0 B
port 4 nsew
flabel metal1 2054 -93 2100 387 0 FreeSans 2 0 0 0 B
<< end >>
