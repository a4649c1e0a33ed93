magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798039724
<< checkpaint >>
rect -1656 2362 4956 2542
rect -1991 2354 5291 2362
rect -1999 2344 5299 2354
rect -2102 -2074 5402 2344
<< nmos >>
rect 68 0 268 270
rect 344 0 544 270
rect 620 0 820 270
rect 896 0 1096 270
rect 1172 0 1372 270
rect 1550 0 1750 270
rect 1928 0 2128 270
rect 2204 0 2404 270
rect 2480 0 2680 270
rect 2756 0 2956 270
rect 3032 0 3232 270
<< ndiff >>
rect 0 256 68 270
rect 0 14 14 256
rect 46 14 68 256
rect 0 0 68 14
rect 268 256 344 270
rect 268 14 290 256
rect 322 14 344 256
rect 268 0 344 14
rect 544 256 620 270
rect 544 14 566 256
rect 598 14 620 256
rect 544 0 620 14
rect 820 256 896 270
rect 820 14 842 256
rect 874 14 896 256
rect 820 0 896 14
rect 1096 256 1172 270
rect 1096 14 1118 256
rect 1150 14 1172 256
rect 1096 0 1172 14
rect 1372 256 1440 270
rect 1372 14 1394 256
rect 1426 14 1440 256
rect 1372 0 1440 14
rect 1482 256 1550 270
rect 1482 14 1496 256
rect 1528 14 1550 256
rect 1482 0 1550 14
rect 1750 256 1818 270
rect 1750 14 1772 256
rect 1804 14 1818 256
rect 1750 0 1818 14
rect 1860 256 1928 270
rect 1860 14 1874 256
rect 1906 14 1928 256
rect 1860 0 1928 14
rect 2128 256 2204 270
rect 2128 14 2150 256
rect 2182 14 2204 256
rect 2128 0 2204 14
rect 2404 256 2480 270
rect 2404 14 2426 256
rect 2458 14 2480 256
rect 2404 0 2480 14
rect 2680 256 2756 270
rect 2680 14 2702 256
rect 2734 14 2756 256
rect 2680 0 2756 14
rect 2956 256 3032 270
rect 2956 14 2978 256
rect 3010 14 3032 256
rect 2956 0 3032 14
rect 3232 256 3300 270
rect 3232 14 3254 256
rect 3286 14 3300 256
rect 3232 0 3300 14
<< ndiffc >>
rect 14 14 46 256
rect 290 14 322 256
rect 566 14 598 256
rect 842 14 874 256
rect 1118 14 1150 256
rect 1394 14 1426 256
rect 1496 14 1528 256
rect 1772 14 1804 256
rect 1874 14 1906 256
rect 2150 14 2182 256
rect 2426 14 2458 256
rect 2702 14 2734 256
rect 2978 14 3010 256
rect 3254 14 3286 256
<< psubdiff >>
rect -102 256 -42 270
rect -102 14 -88 256
rect -56 14 -42 256
rect -102 0 -42 14
rect 3342 256 3402 270
rect 3342 14 3356 256
rect 3388 14 3402 256
rect 3342 0 3402 14
<< psubdiffcont >>
rect -88 14 -56 256
rect 3356 14 3388 256
<< poly >>
rect 344 528 2956 542
rect 344 496 428 528
rect 460 496 704 528
rect 736 496 980 528
rect 1012 496 1256 528
rect 1288 496 1634 528
rect 1666 496 2012 528
rect 2044 496 2288 528
rect 2320 496 2564 528
rect 2596 496 2840 528
rect 2872 496 2956 528
rect 344 482 2956 496
rect -102 330 268 344
rect -102 298 -88 330
rect -56 298 268 330
rect -102 284 268 298
rect 68 270 268 284
rect 344 270 544 482
rect 620 270 820 482
rect 896 270 1096 482
rect 1172 270 1372 482
rect 1550 270 1750 482
rect 1928 270 2128 482
rect 2204 270 2404 482
rect 2480 270 2680 482
rect 2756 270 2956 482
rect 3032 330 3402 344
rect 3032 298 3356 330
rect 3388 298 3402 330
rect 3032 284 3402 298
rect 3032 270 3232 284
rect 68 -14 268 0
rect -102 -28 268 -14
rect -102 -60 -88 -28
rect -56 -60 268 -28
rect 344 -36 544 0
rect 620 -36 820 0
rect 896 -36 1096 0
rect 1172 -36 1372 0
rect 1550 -36 1750 0
rect 1928 -36 2128 0
rect 2204 -36 2404 0
rect 2480 -36 2680 0
rect 2756 -36 2956 0
rect 3032 -14 3232 0
rect 3032 -28 3402 -14
rect -102 -74 268 -60
rect 3032 -60 3356 -28
rect 3388 -60 3402 -28
rect 3032 -74 3402 -60
<< polycont >>
rect 428 496 460 528
rect 704 496 736 528
rect 980 496 1012 528
rect 1256 496 1288 528
rect 1634 496 1666 528
rect 2012 496 2044 528
rect 2288 496 2320 528
rect 2564 496 2596 528
rect 2840 496 2872 528
rect -88 298 -56 330
rect 3356 298 3388 330
rect -88 -60 -56 -28
rect 3356 -60 3388 -28
<< metal1 >>
rect 414 528 2886 542
rect 414 496 428 528
rect 460 496 704 528
rect 736 496 980 528
rect 1012 496 1256 528
rect 1288 496 1634 528
rect 1666 496 2012 528
rect 2044 496 2288 528
rect 2320 496 2564 528
rect 2596 496 2840 528
rect 2872 496 2886 528
rect 414 482 2886 496
rect 561 438 603 446
rect 9 354 51 362
rect -102 330 -42 344
rect -102 298 -88 330
rect -56 298 -42 330
rect -102 284 -42 298
rect -88 256 -56 284
rect -88 -14 -56 14
rect 9 256 51 312
rect 9 14 14 256
rect 46 14 51 256
rect 9 4 51 14
rect 285 354 327 362
rect 285 256 327 312
rect 285 14 290 256
rect 322 14 327 256
rect 285 4 327 14
rect 561 256 603 396
rect 1113 438 1155 446
rect 561 14 566 256
rect 598 14 603 256
rect 561 4 603 14
rect 837 354 879 362
rect 837 256 879 312
rect 837 14 842 256
rect 874 14 879 256
rect 837 4 879 14
rect 1113 256 1155 396
rect 1113 14 1118 256
rect 1150 14 1155 256
rect 1113 4 1155 14
rect 1389 354 1431 362
rect 1389 256 1431 312
rect 1389 14 1394 256
rect 1426 14 1431 256
rect 1389 4 1431 14
rect 1491 354 1533 362
rect 1491 256 1533 312
rect 1491 14 1496 256
rect 1528 14 1533 256
rect 1491 4 1533 14
rect 1767 256 1809 482
rect 2145 438 2187 446
rect 1767 14 1772 256
rect 1804 14 1809 256
rect 1767 4 1809 14
rect 1869 354 1911 362
rect 1869 256 1911 312
rect 1869 14 1874 256
rect 1906 14 1911 256
rect 1869 4 1911 14
rect 2145 256 2187 396
rect 2697 438 2739 446
rect 2145 14 2150 256
rect 2182 14 2187 256
rect 2145 4 2187 14
rect 2421 354 2463 362
rect 2421 256 2463 312
rect 2421 14 2426 256
rect 2458 14 2463 256
rect 2421 4 2463 14
rect 2697 256 2739 396
rect 2697 14 2702 256
rect 2734 14 2739 256
rect 2697 4 2739 14
rect 2973 354 3015 362
rect 2973 256 3015 312
rect 2973 14 2978 256
rect 3010 14 3015 256
rect 2973 4 3015 14
rect 3249 354 3291 362
rect 3249 256 3291 312
rect 3342 330 3402 344
rect 3342 298 3356 330
rect 3388 298 3402 330
rect 3342 284 3402 298
rect 3249 14 3254 256
rect 3286 14 3291 256
rect 3249 4 3291 14
rect 3356 256 3388 284
rect 3356 -14 3388 14
rect -102 -28 -42 -14
rect -102 -60 -88 -28
rect -56 -60 -42 -28
rect -102 -74 -42 -60
rect 3342 -28 3402 -14
rect 3342 -60 3356 -28
rect 3388 -60 3402 -28
rect 3342 -74 3402 -60
<< via1 >>
rect 561 396 603 438
rect 9 312 51 354
rect 285 312 327 354
rect 1113 396 1155 438
rect 837 312 879 354
rect 1389 312 1431 354
rect 1491 312 1533 354
rect 2145 396 2187 438
rect 1869 312 1911 354
rect 2697 396 2739 438
rect 2421 312 2463 354
rect 2973 312 3015 354
rect 3249 312 3291 354
<< metal2 >>
rect 553 396 561 438
rect 603 396 1113 438
rect 1155 396 2145 438
rect 2187 396 2697 438
rect 2739 396 2747 438
rect 1 312 9 354
rect 51 312 285 354
rect 327 312 837 354
rect 879 312 1389 354
rect 1431 312 1491 354
rect 1533 312 1869 354
rect 1911 312 2421 354
rect 2463 312 2973 354
rect 3015 312 3249 354
rect 3291 312 3299 354
<< labels >>
flabel metal1 414 482 2886 542 0 FreeSans 160 0 0 0 REF
port 1 nsew
flabel metal2 1 312 3299 354 0 FreeSans 160 0 0 0 S
port 3 nsew
flabel metal2 553 396 2747 438 0 FreeSans 160 0 0 0 OUT
port 2 nsew
flabel metal1 -88 -74 -56 344 0 FreeSans 160 0 0 0 B
port 4 nsew
flabel metal1 3356 -74 3388 344 0 FreeSans 160 0 0 0 B
<< end >>
