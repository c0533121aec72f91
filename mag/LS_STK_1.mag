magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797813411
<< checkpaint >>
rect -2000 3058 4688 3556
rect -2060 -1620 4688 3058
rect -2010 -1660 4688 -1620
rect -2000 -2044 4688 -1660
<< nwell >>
rect -60 380 318 1058
rect -10 340 318 380
rect 688 258 2136 742
rect 1502 218 2136 258
rect 1502 180 1680 218
<< nmos >>
rect 420 1100 480 1126
rect 420 942 480 968
rect 420 584 480 610
rect 420 508 480 534
rect 420 400 450 426
rect 818 840 1138 1416
rect 1214 840 1534 1416
rect 1712 840 2048 1416
rect 2124 840 2460 1416
rect 2366 696 2566 722
rect 2300 430 2330 456
rect 2300 316 2330 342
rect 2430 244 2460 270
rect 920 96 946 196
rect 1250 96 1276 196
<< pmos >>
rect 56 902 256 928
rect 148 794 256 820
rect 148 692 256 718
rect 56 584 256 610
rect 212 476 256 502
rect 818 330 844 680
rect 920 330 946 680
rect 1028 650 1054 680
rect 1142 650 1168 680
rect 1250 330 1276 680
rect 1352 330 1378 680
rect 1872 620 1898 680
rect 1500 406 1530 606
rect 1638 406 1668 606
rect 1980 280 2006 680
<< ndiff >>
rect 750 1382 818 1416
rect 750 1350 764 1382
rect 796 1350 818 1382
rect 750 1314 818 1350
rect 750 1282 764 1314
rect 796 1282 818 1314
rect 750 1246 818 1282
rect 750 1214 764 1246
rect 796 1214 818 1246
rect 420 1180 480 1194
rect 420 1148 434 1180
rect 466 1148 480 1180
rect 420 1126 480 1148
rect 750 1178 818 1214
rect 750 1146 764 1178
rect 796 1146 818 1178
rect 420 968 480 1100
rect 420 920 480 942
rect 420 888 434 920
rect 466 888 480 920
rect 420 874 480 888
rect 420 664 480 678
rect 420 632 434 664
rect 466 632 480 664
rect 420 610 480 632
rect 420 534 480 584
rect 420 486 480 508
rect 420 454 434 486
rect 466 454 480 486
rect 420 440 480 454
rect 420 426 450 440
rect 420 386 450 400
rect 420 372 480 386
rect 420 340 434 372
rect 466 340 480 372
rect 420 326 480 340
rect 750 1110 818 1146
rect 750 1078 764 1110
rect 796 1078 818 1110
rect 750 1042 818 1078
rect 750 1010 764 1042
rect 796 1010 818 1042
rect 750 974 818 1010
rect 750 942 764 974
rect 796 942 818 974
rect 750 906 818 942
rect 750 874 764 906
rect 796 874 818 906
rect 750 840 818 874
rect 1138 1382 1214 1416
rect 1138 1350 1160 1382
rect 1192 1350 1214 1382
rect 1138 1314 1214 1350
rect 1138 1282 1160 1314
rect 1192 1282 1214 1314
rect 1138 1246 1214 1282
rect 1138 1214 1160 1246
rect 1192 1214 1214 1246
rect 1138 1178 1214 1214
rect 1138 1146 1160 1178
rect 1192 1146 1214 1178
rect 1138 1110 1214 1146
rect 1138 1078 1160 1110
rect 1192 1078 1214 1110
rect 1138 1042 1214 1078
rect 1138 1010 1160 1042
rect 1192 1010 1214 1042
rect 1138 974 1214 1010
rect 1138 942 1160 974
rect 1192 942 1214 974
rect 1138 906 1214 942
rect 1138 874 1160 906
rect 1192 874 1214 906
rect 1138 840 1214 874
rect 1534 1382 1602 1416
rect 1534 1350 1556 1382
rect 1588 1350 1602 1382
rect 1534 1314 1602 1350
rect 1534 1282 1556 1314
rect 1588 1282 1602 1314
rect 1534 1246 1602 1282
rect 1534 1214 1556 1246
rect 1588 1214 1602 1246
rect 1534 1178 1602 1214
rect 1534 1146 1556 1178
rect 1588 1146 1602 1178
rect 1534 1110 1602 1146
rect 1534 1078 1556 1110
rect 1588 1078 1602 1110
rect 1534 1042 1602 1078
rect 1534 1010 1556 1042
rect 1588 1010 1602 1042
rect 1534 974 1602 1010
rect 1534 942 1556 974
rect 1588 942 1602 974
rect 1534 906 1602 942
rect 1534 874 1556 906
rect 1588 874 1602 906
rect 1534 840 1602 874
rect 1644 1382 1712 1416
rect 1644 1350 1658 1382
rect 1690 1350 1712 1382
rect 1644 1314 1712 1350
rect 1644 1282 1658 1314
rect 1690 1282 1712 1314
rect 1644 1246 1712 1282
rect 1644 1214 1658 1246
rect 1690 1214 1712 1246
rect 1644 1178 1712 1214
rect 1644 1146 1658 1178
rect 1690 1146 1712 1178
rect 1644 1110 1712 1146
rect 1644 1078 1658 1110
rect 1690 1078 1712 1110
rect 1644 1042 1712 1078
rect 1644 1010 1658 1042
rect 1690 1010 1712 1042
rect 1644 974 1712 1010
rect 1644 942 1658 974
rect 1690 942 1712 974
rect 1644 906 1712 942
rect 1644 874 1658 906
rect 1690 874 1712 906
rect 1644 840 1712 874
rect 2048 1382 2124 1416
rect 2048 1350 2070 1382
rect 2102 1350 2124 1382
rect 2048 1314 2124 1350
rect 2048 1282 2070 1314
rect 2102 1282 2124 1314
rect 2048 1246 2124 1282
rect 2048 1214 2070 1246
rect 2102 1214 2124 1246
rect 2048 1178 2124 1214
rect 2048 1146 2070 1178
rect 2102 1146 2124 1178
rect 2048 1110 2124 1146
rect 2048 1078 2070 1110
rect 2102 1078 2124 1110
rect 2048 1042 2124 1078
rect 2048 1010 2070 1042
rect 2102 1010 2124 1042
rect 2048 974 2124 1010
rect 2048 942 2070 974
rect 2102 942 2124 974
rect 2048 906 2124 942
rect 2048 874 2070 906
rect 2102 874 2124 906
rect 2048 840 2124 874
rect 2460 1382 2528 1416
rect 2460 1350 2482 1382
rect 2514 1350 2528 1382
rect 2460 1314 2528 1350
rect 2460 1282 2482 1314
rect 2514 1282 2528 1314
rect 2460 1246 2528 1282
rect 2460 1214 2482 1246
rect 2514 1214 2528 1246
rect 2460 1178 2528 1214
rect 2460 1146 2482 1178
rect 2514 1146 2528 1178
rect 2460 1110 2528 1146
rect 2460 1078 2482 1110
rect 2514 1078 2528 1110
rect 2460 1042 2528 1078
rect 2460 1010 2482 1042
rect 2514 1010 2528 1042
rect 2460 974 2528 1010
rect 2460 942 2482 974
rect 2514 942 2528 974
rect 2460 906 2528 942
rect 2460 874 2482 906
rect 2514 874 2528 906
rect 2460 840 2528 874
rect 2366 776 2566 790
rect 2366 744 2382 776
rect 2414 744 2450 776
rect 2482 744 2518 776
rect 2550 744 2566 776
rect 2366 722 2566 744
rect 2366 646 2566 696
rect 2366 614 2382 646
rect 2414 614 2450 646
rect 2482 614 2518 646
rect 2550 614 2566 646
rect 2366 572 2566 614
rect 2300 516 2360 530
rect 2300 484 2314 516
rect 2346 484 2360 516
rect 2300 470 2360 484
rect 2300 456 2330 470
rect 2300 416 2330 430
rect 2300 402 2360 416
rect 2300 370 2314 402
rect 2346 370 2360 402
rect 2300 356 2360 370
rect 2300 342 2330 356
rect 2430 330 2490 344
rect 2300 302 2330 316
rect 2300 288 2360 302
rect 2300 256 2314 288
rect 2346 256 2360 288
rect 2430 298 2444 330
rect 2476 298 2490 330
rect 2430 284 2490 298
rect 2430 270 2460 284
rect 2300 242 2360 256
rect 2430 230 2460 244
rect 852 162 920 196
rect 852 130 866 162
rect 898 130 920 162
rect 852 96 920 130
rect 946 162 1014 196
rect 946 130 968 162
rect 1000 130 1014 162
rect 946 96 1014 130
rect 1182 162 1250 196
rect 1182 130 1196 162
rect 1228 130 1250 162
rect 1182 96 1250 130
rect 1276 162 1344 196
rect 2430 216 2490 230
rect 2430 184 2444 216
rect 2476 184 2490 216
rect 2430 170 2490 184
rect 1276 130 1298 162
rect 1330 130 1344 162
rect 1276 96 1344 130
<< pdiff >>
rect 56 982 256 996
rect 56 950 72 982
rect 104 950 140 982
rect 172 950 208 982
rect 240 950 256 982
rect 56 928 256 950
rect 56 880 256 902
rect 56 848 72 880
rect 104 848 140 880
rect 172 848 208 880
rect 240 848 256 880
rect 56 834 256 848
rect 148 820 256 834
rect 148 772 256 794
rect 148 740 186 772
rect 218 740 256 772
rect 148 718 256 740
rect 148 678 256 692
rect 56 664 256 678
rect 56 632 72 664
rect 104 632 140 664
rect 172 632 208 664
rect 240 632 256 664
rect 56 610 256 632
rect 56 562 256 584
rect 56 530 72 562
rect 104 530 140 562
rect 172 530 208 562
rect 240 530 256 562
rect 56 516 256 530
rect 212 502 256 516
rect 212 462 256 476
rect 196 448 256 462
rect 196 416 210 448
rect 242 416 256 448
rect 196 402 256 416
rect 750 657 818 680
rect 750 625 764 657
rect 796 625 818 657
rect 750 589 818 625
rect 750 557 764 589
rect 796 557 818 589
rect 750 521 818 557
rect 750 489 764 521
rect 796 489 818 521
rect 750 453 818 489
rect 750 421 764 453
rect 796 421 818 453
rect 750 385 818 421
rect 750 353 764 385
rect 796 353 818 385
rect 750 330 818 353
rect 844 657 920 680
rect 844 625 866 657
rect 898 625 920 657
rect 844 589 920 625
rect 844 557 866 589
rect 898 557 920 589
rect 844 521 920 557
rect 844 489 866 521
rect 898 489 920 521
rect 844 453 920 489
rect 844 421 866 453
rect 898 421 920 453
rect 844 385 920 421
rect 844 353 866 385
rect 898 353 920 385
rect 844 330 920 353
rect 946 657 1028 680
rect 946 625 968 657
rect 1000 650 1028 657
rect 1054 666 1142 680
rect 1054 650 1082 666
rect 1000 625 1014 650
rect 946 589 1014 625
rect 946 557 968 589
rect 1000 557 1014 589
rect 946 521 1014 557
rect 946 489 968 521
rect 1000 489 1014 521
rect 946 453 1014 489
rect 946 421 968 453
rect 1000 421 1014 453
rect 946 385 1014 421
rect 946 353 968 385
rect 1000 353 1014 385
rect 946 330 1014 353
rect 1068 634 1082 650
rect 1114 650 1142 666
rect 1168 657 1250 680
rect 1168 650 1196 657
rect 1114 634 1128 650
rect 1068 620 1128 634
rect 1182 625 1196 650
rect 1228 625 1250 657
rect 1182 589 1250 625
rect 1182 557 1196 589
rect 1228 557 1250 589
rect 1182 521 1250 557
rect 1182 489 1196 521
rect 1228 489 1250 521
rect 1182 453 1250 489
rect 1182 421 1196 453
rect 1228 421 1250 453
rect 1182 385 1250 421
rect 1182 353 1196 385
rect 1228 353 1250 385
rect 1182 330 1250 353
rect 1276 657 1352 680
rect 1276 625 1298 657
rect 1330 625 1352 657
rect 1276 589 1352 625
rect 1276 557 1298 589
rect 1330 557 1352 589
rect 1276 521 1352 557
rect 1276 489 1298 521
rect 1330 489 1352 521
rect 1276 453 1352 489
rect 1276 421 1298 453
rect 1330 421 1352 453
rect 1276 385 1352 421
rect 1276 353 1298 385
rect 1330 353 1352 385
rect 1276 330 1352 353
rect 1378 657 1446 680
rect 1378 625 1400 657
rect 1432 625 1446 657
rect 1378 589 1446 625
rect 1378 557 1400 589
rect 1432 557 1446 589
rect 1378 521 1446 557
rect 1378 489 1400 521
rect 1432 489 1446 521
rect 1378 453 1446 489
rect 1378 421 1400 453
rect 1432 421 1446 453
rect 1378 385 1446 421
rect 1378 353 1400 385
rect 1432 353 1446 385
rect 1378 330 1446 353
rect 1500 666 1560 680
rect 1500 634 1514 666
rect 1546 634 1560 666
rect 1500 620 1560 634
rect 1638 666 1698 680
rect 1638 634 1652 666
rect 1684 634 1698 666
rect 1638 620 1698 634
rect 1500 606 1530 620
rect 1638 606 1668 620
rect 1804 666 1872 680
rect 1804 634 1818 666
rect 1850 634 1872 666
rect 1804 620 1872 634
rect 1898 643 1980 680
rect 1898 620 1926 643
rect 1912 611 1926 620
rect 1958 611 1980 643
rect 1912 575 1980 611
rect 1912 543 1926 575
rect 1958 543 1980 575
rect 1912 507 1980 543
rect 1912 475 1926 507
rect 1958 475 1980 507
rect 1912 439 1980 475
rect 1912 407 1926 439
rect 1958 407 1980 439
rect 1500 392 1530 406
rect 1638 392 1668 406
rect 1500 378 1560 392
rect 1500 346 1514 378
rect 1546 346 1560 378
rect 1500 332 1560 346
rect 1638 378 1698 392
rect 1638 346 1652 378
rect 1684 346 1698 378
rect 1638 332 1698 346
rect 1912 371 1980 407
rect 1912 339 1926 371
rect 1958 339 1980 371
rect 1912 280 1980 339
rect 2006 643 2074 680
rect 2006 611 2028 643
rect 2060 611 2074 643
rect 2006 575 2074 611
rect 2006 543 2028 575
rect 2060 543 2074 575
rect 2006 507 2074 543
rect 2006 475 2028 507
rect 2060 475 2074 507
rect 2006 439 2074 475
rect 2006 407 2028 439
rect 2060 407 2074 439
rect 2006 371 2074 407
rect 2006 339 2028 371
rect 2060 339 2074 371
rect 2006 280 2074 339
<< ndiffc >>
rect 764 1350 796 1382
rect 764 1282 796 1314
rect 764 1214 796 1246
rect 434 1148 466 1180
rect 764 1146 796 1178
rect 434 888 466 920
rect 434 632 466 664
rect 434 454 466 486
rect 434 340 466 372
rect 764 1078 796 1110
rect 764 1010 796 1042
rect 764 942 796 974
rect 764 874 796 906
rect 1160 1350 1192 1382
rect 1160 1282 1192 1314
rect 1160 1214 1192 1246
rect 1160 1146 1192 1178
rect 1160 1078 1192 1110
rect 1160 1010 1192 1042
rect 1160 942 1192 974
rect 1160 874 1192 906
rect 1556 1350 1588 1382
rect 1556 1282 1588 1314
rect 1556 1214 1588 1246
rect 1556 1146 1588 1178
rect 1556 1078 1588 1110
rect 1556 1010 1588 1042
rect 1556 942 1588 974
rect 1556 874 1588 906
rect 1658 1350 1690 1382
rect 1658 1282 1690 1314
rect 1658 1214 1690 1246
rect 1658 1146 1690 1178
rect 1658 1078 1690 1110
rect 1658 1010 1690 1042
rect 1658 942 1690 974
rect 1658 874 1690 906
rect 2070 1350 2102 1382
rect 2070 1282 2102 1314
rect 2070 1214 2102 1246
rect 2070 1146 2102 1178
rect 2070 1078 2102 1110
rect 2070 1010 2102 1042
rect 2070 942 2102 974
rect 2070 874 2102 906
rect 2482 1350 2514 1382
rect 2482 1282 2514 1314
rect 2482 1214 2514 1246
rect 2482 1146 2514 1178
rect 2482 1078 2514 1110
rect 2482 1010 2514 1042
rect 2482 942 2514 974
rect 2482 874 2514 906
rect 2382 744 2414 776
rect 2450 744 2482 776
rect 2518 744 2550 776
rect 2382 614 2414 646
rect 2450 614 2482 646
rect 2518 614 2550 646
rect 2314 484 2346 516
rect 2314 370 2346 402
rect 2314 256 2346 288
rect 2444 298 2476 330
rect 866 130 898 162
rect 968 130 1000 162
rect 1196 130 1228 162
rect 2444 184 2476 216
rect 1298 130 1330 162
<< pdiffc >>
rect 72 950 104 982
rect 140 950 172 982
rect 208 950 240 982
rect 72 848 104 880
rect 140 848 172 880
rect 208 848 240 880
rect 186 740 218 772
rect 72 632 104 664
rect 140 632 172 664
rect 208 632 240 664
rect 72 530 104 562
rect 140 530 172 562
rect 208 530 240 562
rect 210 416 242 448
rect 764 625 796 657
rect 764 557 796 589
rect 764 489 796 521
rect 764 421 796 453
rect 764 353 796 385
rect 866 625 898 657
rect 866 557 898 589
rect 866 489 898 521
rect 866 421 898 453
rect 866 353 898 385
rect 968 625 1000 657
rect 968 557 1000 589
rect 968 489 1000 521
rect 968 421 1000 453
rect 968 353 1000 385
rect 1082 634 1114 666
rect 1196 625 1228 657
rect 1196 557 1228 589
rect 1196 489 1228 521
rect 1196 421 1228 453
rect 1196 353 1228 385
rect 1298 625 1330 657
rect 1298 557 1330 589
rect 1298 489 1330 521
rect 1298 421 1330 453
rect 1298 353 1330 385
rect 1400 625 1432 657
rect 1400 557 1432 589
rect 1400 489 1432 521
rect 1400 421 1432 453
rect 1400 353 1432 385
rect 1514 634 1546 666
rect 1652 634 1684 666
rect 1818 634 1850 666
rect 1926 611 1958 643
rect 1926 543 1958 575
rect 1926 475 1958 507
rect 1926 407 1958 439
rect 1514 346 1546 378
rect 1652 346 1684 378
rect 1926 339 1958 371
rect 2028 611 2060 643
rect 2028 543 2060 575
rect 2028 475 2060 507
rect 2028 407 2060 439
rect 2028 339 2060 371
<< psubdiff >>
rect 0 1528 2688 1542
rect 0 1496 32 1528
rect 64 1496 128 1528
rect 160 1496 224 1528
rect 256 1496 320 1528
rect 352 1496 416 1528
rect 448 1496 512 1528
rect 544 1496 608 1528
rect 640 1496 704 1528
rect 736 1496 800 1528
rect 832 1496 896 1528
rect 928 1496 992 1528
rect 1024 1496 1088 1528
rect 1120 1496 1184 1528
rect 1216 1496 1280 1528
rect 1312 1496 1376 1528
rect 1408 1496 1472 1528
rect 1504 1496 1568 1528
rect 1600 1496 1664 1528
rect 1696 1496 1760 1528
rect 1792 1496 1856 1528
rect 1888 1496 1952 1528
rect 1984 1496 2048 1528
rect 2080 1496 2144 1528
rect 2176 1496 2240 1528
rect 2272 1496 2336 1528
rect 2368 1496 2432 1528
rect 2464 1496 2528 1528
rect 2560 1496 2624 1528
rect 2656 1496 2688 1528
rect 0 1482 2688 1496
rect 0 16 2688 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2688 16
rect 0 -30 2688 -16
<< nsubdiff >>
rect 0 772 82 786
rect 0 740 25 772
rect 57 740 82 772
rect 0 726 82 740
rect 1550 274 1632 288
rect 1550 242 1575 274
rect 1607 242 1632 274
rect 1550 228 1632 242
<< psubdiffcont >>
rect 32 1496 64 1528
rect 128 1496 160 1528
rect 224 1496 256 1528
rect 320 1496 352 1528
rect 416 1496 448 1528
rect 512 1496 544 1528
rect 608 1496 640 1528
rect 704 1496 736 1528
rect 800 1496 832 1528
rect 896 1496 928 1528
rect 992 1496 1024 1528
rect 1088 1496 1120 1528
rect 1184 1496 1216 1528
rect 1280 1496 1312 1528
rect 1376 1496 1408 1528
rect 1472 1496 1504 1528
rect 1568 1496 1600 1528
rect 1664 1496 1696 1528
rect 1760 1496 1792 1528
rect 1856 1496 1888 1528
rect 1952 1496 1984 1528
rect 2048 1496 2080 1528
rect 2144 1496 2176 1528
rect 2240 1496 2272 1528
rect 2336 1496 2368 1528
rect 2432 1496 2464 1528
rect 2528 1496 2560 1528
rect 2624 1496 2656 1528
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 1184 -16 1216 16
rect 1280 -16 1312 16
rect 1376 -16 1408 16
rect 1472 -16 1504 16
rect 1568 -16 1600 16
rect 1664 -16 1696 16
rect 1760 -16 1792 16
rect 1856 -16 1888 16
rect 1952 -16 1984 16
rect 2048 -16 2080 16
rect 2144 -16 2176 16
rect 2240 -16 2272 16
rect 2336 -16 2368 16
rect 2432 -16 2464 16
rect 2528 -16 2560 16
rect 2624 -16 2656 16
<< nsubdiffcont >>
rect 25 740 57 772
rect 1575 242 1607 274
<< poly >>
rect 818 1430 1534 1456
rect 818 1416 1138 1430
rect 1214 1416 1534 1430
rect 1712 1430 2460 1456
rect 1712 1416 2048 1430
rect 2124 1416 2460 1430
rect 292 1100 420 1126
rect 480 1100 736 1126
rect 292 928 318 1100
rect 614 1050 674 1064
rect 614 1018 628 1050
rect 660 1018 674 1050
rect 614 1004 674 1018
rect 631 968 657 1004
rect 20 902 56 928
rect 256 902 318 928
rect 354 942 420 968
rect 480 942 657 968
rect 354 820 380 942
rect 535 880 595 894
rect 535 848 549 880
rect 581 848 595 880
rect 535 834 595 848
rect 112 794 148 820
rect 256 794 380 820
rect 112 692 148 718
rect 256 692 406 718
rect 380 610 406 692
rect 552 610 578 834
rect 631 678 657 942
rect 614 664 674 678
rect 614 632 628 664
rect 660 632 674 664
rect 614 618 674 632
rect 20 584 56 610
rect 256 586 344 610
rect 256 584 298 586
rect 284 554 298 584
rect 330 554 344 586
rect 380 584 420 610
rect 480 584 578 610
rect 284 534 344 554
rect 284 508 420 534
rect 480 508 516 534
rect 284 502 344 508
rect 176 476 212 502
rect 256 476 344 502
rect 284 426 344 476
rect 552 470 578 584
rect 535 456 595 470
rect 284 400 420 426
rect 450 400 486 426
rect 535 424 549 456
rect 581 424 595 456
rect 535 410 595 424
rect 710 298 736 1100
rect 818 804 1138 840
rect 1214 804 1534 840
rect 1712 804 2048 840
rect 2124 804 2460 840
rect 818 754 946 768
rect 818 722 866 754
rect 898 722 946 754
rect 818 708 946 722
rect 1250 754 1378 768
rect 1250 722 1298 754
rect 1330 722 1378 754
rect 818 680 844 708
rect 920 680 946 708
rect 1028 680 1054 716
rect 1142 680 1168 716
rect 1250 708 1378 722
rect 1250 680 1276 708
rect 1352 680 1378 708
rect 693 284 753 298
rect 818 294 844 330
rect 693 252 707 284
rect 739 252 753 284
rect 693 238 753 252
rect 920 196 946 330
rect 1028 302 1054 650
rect 1142 302 1168 650
rect 1460 606 1486 804
rect 1712 606 1738 804
rect 1872 680 1898 716
rect 1980 696 2366 722
rect 2566 696 2602 722
rect 1980 680 2006 696
rect 1872 606 1898 620
rect 1460 406 1500 606
rect 1530 406 1566 606
rect 1602 406 1638 606
rect 1668 576 1898 606
rect 1668 544 1744 576
rect 1776 544 1898 576
rect 1668 524 1898 544
rect 1668 406 1738 524
rect 1011 288 1071 302
rect 1011 256 1025 288
rect 1057 256 1071 288
rect 1011 242 1071 256
rect 1125 288 1185 302
rect 1125 256 1139 288
rect 1171 256 1185 288
rect 1125 242 1185 256
rect 1250 196 1276 330
rect 1352 294 1378 330
rect 1460 302 1486 406
rect 1443 288 1503 302
rect 1443 256 1457 288
rect 1489 256 1503 288
rect 1443 242 1503 256
rect 2146 430 2172 696
rect 2260 430 2300 456
rect 2330 430 2366 456
rect 2129 416 2189 430
rect 2129 384 2143 416
rect 2175 384 2189 416
rect 2129 370 2189 384
rect 2260 342 2286 430
rect 2260 316 2300 342
rect 2330 316 2366 342
rect 1980 244 2006 280
rect 2260 250 2286 316
rect 2212 236 2286 250
rect 2518 273 2578 287
rect 2518 270 2532 273
rect 2394 244 2430 270
rect 2460 244 2532 270
rect 2212 204 2226 236
rect 2258 220 2286 236
rect 2518 241 2532 244
rect 2564 241 2578 273
rect 2258 204 2272 220
rect 2212 190 2272 204
rect 2518 227 2578 241
rect 920 60 946 96
rect 1250 60 1276 96
<< polycont >>
rect 628 1018 660 1050
rect 549 848 581 880
rect 628 632 660 664
rect 298 554 330 586
rect 549 424 581 456
rect 866 722 898 754
rect 1298 722 1330 754
rect 707 252 739 284
rect 1744 544 1776 576
rect 1025 256 1057 288
rect 1139 256 1171 288
rect 1457 256 1489 288
rect 2143 384 2175 416
rect 2226 204 2258 236
rect 2532 241 2564 273
<< metal1 >>
rect 0 1528 2688 1556
rect 0 1496 32 1528
rect 64 1496 128 1528
rect 160 1496 224 1528
rect 256 1496 320 1528
rect 352 1496 416 1528
rect 448 1496 512 1528
rect 544 1496 608 1528
rect 640 1496 704 1528
rect 736 1496 800 1528
rect 832 1496 896 1528
rect 928 1496 992 1528
rect 1024 1496 1088 1528
rect 1120 1496 1184 1528
rect 1216 1496 1280 1528
rect 1312 1496 1376 1528
rect 1408 1496 1472 1528
rect 1504 1496 1568 1528
rect 1600 1496 1664 1528
rect 1696 1496 1760 1528
rect 1792 1496 1856 1528
rect 1888 1496 1952 1528
rect 1984 1496 2048 1528
rect 2080 1496 2144 1528
rect 2176 1496 2240 1528
rect 2272 1496 2336 1528
rect 2368 1496 2432 1528
rect 2464 1496 2528 1528
rect 2560 1496 2624 1528
rect 2656 1496 2688 1528
rect 0 1468 2688 1496
rect 424 1180 476 1468
rect 424 1148 434 1180
rect 466 1148 476 1180
rect 764 1382 1588 1392
rect 796 1360 1160 1382
rect 764 1314 796 1350
rect 764 1246 796 1282
rect 764 1178 796 1214
rect 764 1110 796 1146
rect 534 1060 581 1070
rect 534 1020 536 1060
rect 576 1020 581 1060
rect 764 1050 796 1078
rect 1192 1360 1556 1382
rect 1160 1314 1192 1350
rect 1160 1246 1192 1282
rect 1160 1178 1192 1214
rect 1160 1110 1192 1146
rect 534 1010 581 1020
rect 618 1018 628 1050
rect 660 1042 800 1050
rect 660 1018 764 1042
rect 70 986 130 988
rect 70 982 80 986
rect 120 982 130 986
rect 62 950 72 982
rect 120 950 140 982
rect 172 950 208 982
rect 240 950 250 982
rect 70 946 80 950
rect 120 946 130 950
rect 70 944 130 946
rect 549 920 581 1010
rect 288 888 434 920
rect 466 888 581 920
rect 288 880 320 888
rect 58 848 72 880
rect 104 848 140 880
rect 172 848 208 880
rect 240 848 320 880
rect 549 880 581 888
rect 796 1018 800 1042
rect 1160 1042 1192 1078
rect 764 974 796 1010
rect 764 906 796 942
rect 764 864 796 874
rect 1160 974 1192 1010
rect 1160 906 1192 942
rect 1160 864 1192 874
rect 1556 1314 1588 1350
rect 1556 1246 1588 1282
rect 1556 1178 1588 1214
rect 1556 1110 1588 1146
rect 1556 1042 1588 1078
rect 1658 1382 2514 1392
rect 1690 1360 2070 1382
rect 1658 1314 1690 1350
rect 1658 1246 1690 1282
rect 1658 1178 1690 1214
rect 1658 1110 1690 1146
rect 1658 1070 1690 1078
rect 2102 1360 2482 1382
rect 2070 1314 2102 1350
rect 2070 1246 2102 1282
rect 2070 1178 2102 1214
rect 2070 1110 2102 1146
rect 1652 1060 1696 1070
rect 1652 1020 1654 1060
rect 1694 1020 1696 1060
rect 1652 1010 1658 1020
rect 1690 1010 1696 1020
rect 2070 1042 2102 1078
rect 1556 974 1588 1010
rect 1556 906 1588 942
rect 1556 864 1588 874
rect 1658 974 1690 1010
rect 1658 906 1690 942
rect 1658 864 1690 874
rect 2070 974 2102 1010
rect 2070 906 2102 942
rect 2070 864 2102 874
rect 2482 1314 2514 1350
rect 2482 1246 2514 1282
rect 2482 1178 2514 1214
rect 2482 1110 2514 1146
rect 2482 1042 2514 1078
rect 2482 974 2514 1010
rect 2482 906 2514 942
rect 2482 864 2514 874
rect 549 838 581 848
rect 0 776 2688 800
rect 0 772 80 776
rect 0 740 25 772
rect 57 740 80 772
rect 0 736 80 740
rect 120 772 2310 776
rect 120 740 186 772
rect 218 754 2310 772
rect 218 740 866 754
rect 120 736 866 740
rect 0 722 866 736
rect 898 722 1298 754
rect 1330 736 2310 754
rect 2350 744 2382 776
rect 2414 744 2450 776
rect 2482 744 2518 776
rect 2550 744 2688 776
rect 2350 736 2688 744
rect 1330 722 2688 736
rect 0 712 2688 722
rect 58 632 72 664
rect 104 632 140 664
rect 172 632 208 664
rect 240 632 434 664
rect 466 632 628 664
rect 660 632 670 664
rect 764 657 796 667
rect 70 566 130 568
rect 70 562 80 566
rect 120 562 130 566
rect 62 530 72 562
rect 120 530 140 562
rect 172 530 208 562
rect 240 530 250 562
rect 286 554 298 586
rect 330 554 480 586
rect 70 526 80 530
rect 120 526 130 530
rect 70 524 130 526
rect 200 454 252 462
rect 292 454 434 486
rect 466 454 476 486
rect 549 456 581 466
rect 196 452 256 454
rect 196 412 206 452
rect 246 412 256 452
rect 196 410 256 412
rect 200 392 252 410
rect 292 44 324 454
rect 424 372 476 386
rect 424 340 434 372
rect 466 340 476 372
rect 424 288 476 340
rect 424 248 430 288
rect 470 248 476 288
rect 424 246 476 248
rect 428 238 472 246
rect 549 212 581 424
rect 628 384 660 632
rect 764 592 796 625
rect 866 657 898 667
rect 750 590 810 592
rect 750 550 760 590
rect 800 550 810 590
rect 750 548 810 550
rect 866 589 898 625
rect 968 657 1000 667
rect 968 592 1000 625
rect 1082 666 1114 712
rect 1082 624 1114 634
rect 1196 657 1228 667
rect 764 521 796 548
rect 764 453 796 489
rect 764 385 796 421
rect 622 374 666 384
rect 622 334 624 374
rect 664 334 666 374
rect 764 343 796 353
rect 866 521 898 557
rect 954 590 1014 592
rect 954 550 964 590
rect 1004 550 1014 590
rect 954 548 1014 550
rect 1196 589 1228 625
rect 866 453 898 489
rect 866 385 898 421
rect 622 324 666 334
rect 701 288 745 312
rect 701 248 703 288
rect 743 248 745 288
rect 701 224 745 248
rect 866 288 898 353
rect 968 521 1000 548
rect 968 453 1000 489
rect 1196 521 1228 557
rect 1196 462 1228 489
rect 1298 657 1330 667
rect 1298 589 1330 625
rect 1298 521 1330 557
rect 968 385 1000 421
rect 1182 460 1242 462
rect 1182 420 1192 460
rect 1232 420 1242 460
rect 1182 418 1242 420
rect 1298 453 1330 489
rect 1400 657 1432 667
rect 1514 666 1546 676
rect 1652 666 1684 676
rect 1818 666 1850 676
rect 1504 634 1514 666
rect 1546 634 1556 666
rect 1642 634 1652 666
rect 1684 634 1694 666
rect 1400 589 1432 625
rect 1514 592 1546 634
rect 1400 521 1432 557
rect 1500 590 1560 592
rect 1500 550 1510 590
rect 1550 550 1560 590
rect 1500 548 1560 550
rect 1400 462 1432 489
rect 1652 462 1684 634
rect 1738 590 1782 600
rect 1738 550 1740 590
rect 1780 550 1782 590
rect 1738 544 1744 550
rect 1776 544 1782 550
rect 1738 510 1782 544
rect 968 343 1000 353
rect 1196 385 1228 418
rect 1196 343 1228 353
rect 1298 385 1330 421
rect 1386 460 1446 462
rect 1386 420 1396 460
rect 1436 420 1446 460
rect 1386 418 1446 420
rect 1638 460 1698 462
rect 1638 420 1648 460
rect 1688 420 1698 460
rect 1638 418 1698 420
rect 1298 288 1330 353
rect 1400 385 1432 418
rect 1400 343 1432 353
rect 1504 346 1514 378
rect 1546 366 1652 378
rect 1546 346 1580 366
rect 1570 326 1580 346
rect 1620 346 1652 366
rect 1684 346 1694 378
rect 1620 326 1630 346
rect 1570 324 1630 326
rect 866 256 1025 288
rect 1057 256 1067 288
rect 1129 256 1139 288
rect 1171 256 1330 288
rect 543 202 587 212
rect 543 162 545 202
rect 585 162 587 202
rect 543 152 587 162
rect 866 162 898 256
rect 962 202 1006 212
rect 962 162 964 202
rect 1004 162 1006 202
rect 962 152 968 162
rect 866 110 898 130
rect 1000 152 1006 162
rect 1190 202 1234 212
rect 1190 162 1192 202
rect 1232 162 1234 202
rect 1190 152 1196 162
rect 968 120 1000 130
rect 1228 152 1234 162
rect 1298 162 1330 256
rect 1451 292 1495 302
rect 1451 252 1453 292
rect 1493 252 1495 292
rect 1451 210 1495 252
rect 1575 274 1607 324
rect 1575 232 1607 242
rect 1196 120 1228 130
rect 1298 110 1330 130
rect 1457 120 1489 210
rect 1744 200 1776 510
rect 1818 268 1850 634
rect 1926 643 1958 653
rect 1926 575 1958 611
rect 1926 542 1958 543
rect 2028 646 2060 653
rect 2028 643 2382 646
rect 2060 614 2382 643
rect 2414 614 2450 646
rect 2482 614 2518 646
rect 2550 614 2560 646
rect 2028 575 2060 611
rect 1902 540 1962 542
rect 1902 500 1912 540
rect 1952 507 1962 540
rect 1902 498 1926 500
rect 1958 498 1962 507
rect 2028 507 2060 543
rect 1926 439 1958 475
rect 1926 384 1958 407
rect 2028 439 2060 475
rect 1902 382 1962 384
rect 1902 342 1912 382
rect 1952 371 1962 382
rect 1902 340 1926 342
rect 1958 340 1962 371
rect 2028 371 2060 407
rect 1926 329 1958 339
rect 2028 329 2060 339
rect 2143 484 2314 516
rect 2346 484 2356 516
rect 2143 416 2175 484
rect 2143 268 2175 384
rect 2304 406 2356 424
rect 2304 366 2310 406
rect 2350 366 2356 406
rect 2304 352 2356 366
rect 2434 334 2486 352
rect 2434 294 2440 334
rect 2480 294 2486 334
rect 1818 236 2175 268
rect 2304 256 2314 288
rect 2346 256 2356 288
rect 2434 280 2486 294
rect 2532 273 2564 283
rect 2220 240 2264 250
rect 2220 200 2222 240
rect 2262 200 2264 240
rect 1744 168 2264 200
rect 2314 120 2346 256
rect 2434 220 2486 240
rect 2434 180 2440 220
rect 2480 180 2486 220
rect 2434 170 2486 180
rect 2532 120 2564 241
rect 1457 88 2564 120
rect 0 16 2688 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2688 16
rect 0 -44 2688 -16
<< via1 >>
rect 536 1020 576 1060
rect 80 982 120 986
rect 80 950 104 982
rect 104 950 120 982
rect 80 946 120 950
rect 1654 1042 1694 1060
rect 1654 1020 1658 1042
rect 1658 1020 1690 1042
rect 1690 1020 1694 1042
rect 80 736 120 776
rect 2310 736 2350 776
rect 80 562 120 566
rect 80 530 104 562
rect 104 530 120 562
rect 80 526 120 530
rect 206 448 246 452
rect 206 416 210 448
rect 210 416 242 448
rect 242 416 246 448
rect 206 412 246 416
rect 430 248 470 288
rect 760 589 800 590
rect 760 557 764 589
rect 764 557 796 589
rect 796 557 800 589
rect 760 550 800 557
rect 624 334 664 374
rect 964 589 1004 590
rect 964 557 968 589
rect 968 557 1000 589
rect 1000 557 1004 589
rect 964 550 1004 557
rect 703 284 743 288
rect 703 252 707 284
rect 707 252 739 284
rect 739 252 743 284
rect 703 248 743 252
rect 1192 453 1232 460
rect 1192 421 1196 453
rect 1196 421 1228 453
rect 1228 421 1232 453
rect 1192 420 1232 421
rect 1510 550 1550 590
rect 1740 576 1780 590
rect 1740 550 1744 576
rect 1744 550 1776 576
rect 1776 550 1780 576
rect 1396 453 1436 460
rect 1396 421 1400 453
rect 1400 421 1432 453
rect 1432 421 1436 453
rect 1396 420 1436 421
rect 1648 420 1688 460
rect 1580 326 1620 366
rect 545 162 585 202
rect 964 162 1004 202
rect 1192 162 1232 202
rect 1453 288 1493 292
rect 1453 256 1457 288
rect 1457 256 1489 288
rect 1489 256 1493 288
rect 1453 252 1493 256
rect 1912 507 1952 540
rect 1912 500 1926 507
rect 1926 500 1952 507
rect 1912 371 1952 382
rect 1912 342 1926 371
rect 1926 342 1952 371
rect 2310 402 2350 406
rect 2310 370 2314 402
rect 2314 370 2346 402
rect 2346 370 2350 402
rect 2310 366 2350 370
rect 2440 330 2480 334
rect 2440 298 2444 330
rect 2444 298 2476 330
rect 2476 298 2480 330
rect 2440 294 2480 298
rect 2222 236 2262 240
rect 2222 204 2226 236
rect 2226 204 2258 236
rect 2258 204 2262 236
rect 2222 200 2262 204
rect 2440 216 2480 220
rect 2440 184 2444 216
rect 2444 184 2476 216
rect 2476 184 2480 216
rect 2440 180 2480 184
<< metal2 >>
rect 526 1060 1704 1062
rect 526 1020 536 1060
rect 576 1020 1654 1060
rect 1694 1020 1704 1060
rect 526 1018 1704 1020
rect 78 986 122 996
rect 78 946 80 986
rect 120 946 122 986
rect 78 936 122 946
rect 80 786 120 936
rect 78 776 122 786
rect 78 736 80 776
rect 120 736 122 776
rect 78 726 122 736
rect 2308 776 2352 786
rect 2308 736 2310 776
rect 2350 736 2352 776
rect 80 576 120 726
rect 750 590 1790 592
rect 78 566 122 576
rect 78 526 80 566
rect 120 526 122 566
rect 750 550 760 590
rect 800 550 964 590
rect 1004 550 1510 590
rect 1550 550 1740 590
rect 1780 550 1790 590
rect 750 548 1790 550
rect 78 516 122 526
rect 1902 540 1962 596
rect 1902 500 1912 540
rect 1952 500 1962 540
rect 204 452 248 462
rect 204 412 206 452
rect 246 412 248 452
rect 1182 460 1698 462
rect 1182 420 1192 460
rect 1232 420 1396 460
rect 1436 420 1648 460
rect 1688 420 1698 460
rect 1182 418 1698 420
rect 204 290 248 412
rect 614 374 1234 376
rect 614 334 624 374
rect 664 334 1234 374
rect 614 332 1234 334
rect 204 288 753 290
rect 204 248 430 288
rect 470 248 703 288
rect 743 248 753 288
rect 204 246 753 248
rect 1190 204 1234 332
rect 1451 292 1495 418
rect 1902 382 1962 500
rect 1902 368 1912 382
rect 1570 366 1912 368
rect 1570 326 1580 366
rect 1620 342 1912 366
rect 1952 342 1962 382
rect 2308 408 2352 736
rect 2438 408 2482 416
rect 2308 406 2482 408
rect 2308 366 2310 406
rect 2350 366 2482 406
rect 2308 364 2482 366
rect 2308 356 2352 364
rect 1620 326 1962 342
rect 1570 324 1962 326
rect 1451 252 1453 292
rect 1493 252 1495 292
rect 1451 242 1495 252
rect 535 202 1014 204
rect 535 162 545 202
rect 585 162 964 202
rect 1004 162 1014 202
rect 535 160 1014 162
rect 1182 202 1242 204
rect 1182 162 1192 202
rect 1232 162 1242 202
rect 1182 160 1242 162
rect 1902 160 1962 324
rect 2438 334 2482 364
rect 2438 294 2440 334
rect 2480 294 2482 334
rect 2438 284 2482 294
rect 2212 240 2490 242
rect 2212 200 2222 240
rect 2262 220 2490 240
rect 2262 200 2440 220
rect 2212 180 2440 200
rect 2480 180 2490 220
rect 2212 178 2490 180
<< labels >>
rlabel metal1 450 320 450 320 0 AN
rlabel metal1 400 648 400 648 0 MA
rlabel metal1 200 864 200 864 0 MB
rlabel pdiffc 1416 520 1416 520 0 XA
rlabel pdiffc 780 520 780 520 0 XB
rlabel metal1 1314 320 1314 320 0 JA
rlabel metal1 882 320 882 320 0 JB
rlabel metal1 1834 400 1834 400 0 XBN
rlabel metal1 0 -44 2688 44 0 VSS
port 5 nsew ground bidirectional
rlabel metal1 0 1468 2688 1556 0 VSS
port 5 nsew ground bidirectional
rlabel metal1 0 712 2688 800 0 VDD
port 3 nsew power bidirectional
rlabel metal1 286 554 298 586 0 A
port 1 nsew signal input
rlabel metal1 2070 614 2290 646 0 Y
port 2 nsew signal output
rlabel metal2 1902 160 1962 596 0 VDDH
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 2688 1512
string LEFclass CORE
string LEFsite DoubleHeightSite
string LEFsymmetry Y
string MASKHINTS_PSD -14 792 116 1160 2628 792 2702 1160 -14 352 200 720 2628 352 2702 720
<< end >>
