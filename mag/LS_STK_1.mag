magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797758070
<< checkpaint >>
rect -2000 2834 5456 3556
rect -2048 -1650 5456 2834
rect -2000 -2044 5456 -1650
<< nwell >>
rect -48 746 130 834
rect -48 350 878 746
rect 1238 180 2718 746
<< nmos >>
rect 712 1166 1678 1366
rect 712 890 1678 1090
rect 2106 1166 2992 1366
rect 2106 890 2992 1090
rect 3072 896 3102 922
rect 3212 896 3242 922
rect 940 456 1040 482
rect 2848 476 2874 676
rect 2956 646 2982 676
rect 940 166 1040 192
rect 156 96 182 126
rect 264 96 290 156
rect 372 96 398 156
rect 576 96 602 156
rect 722 96 748 156
<< pmos >>
rect 156 632 182 676
rect 264 476 290 676
rect 372 556 398 676
rect 576 556 602 676
rect 722 476 748 676
rect 1368 326 1394 676
rect 1470 326 1496 676
rect 1578 646 1778 676
rect 1866 646 2066 676
rect 2148 326 2174 676
rect 2250 326 2276 676
rect 2454 616 2480 676
rect 2562 276 2588 676
<< ndiff >>
rect 712 1420 1678 1434
rect 712 1388 737 1420
rect 769 1388 805 1420
rect 837 1388 873 1420
rect 905 1388 941 1420
rect 973 1388 1009 1420
rect 1041 1388 1077 1420
rect 1109 1388 1145 1420
rect 1177 1388 1213 1420
rect 1245 1388 1281 1420
rect 1313 1388 1349 1420
rect 1381 1388 1417 1420
rect 1449 1388 1485 1420
rect 1517 1388 1553 1420
rect 1585 1388 1621 1420
rect 1653 1388 1678 1420
rect 712 1366 1678 1388
rect 2106 1420 2992 1434
rect 2106 1388 2125 1420
rect 2157 1388 2193 1420
rect 2225 1388 2261 1420
rect 2293 1388 2329 1420
rect 2361 1388 2397 1420
rect 2429 1388 2465 1420
rect 2497 1388 2533 1420
rect 2565 1388 2601 1420
rect 2633 1388 2669 1420
rect 2701 1388 2737 1420
rect 2769 1388 2805 1420
rect 2837 1388 2873 1420
rect 2905 1388 2941 1420
rect 2973 1388 2992 1420
rect 2106 1366 2992 1388
rect 712 1144 1678 1166
rect 712 1112 737 1144
rect 769 1112 805 1144
rect 837 1112 873 1144
rect 905 1112 941 1144
rect 973 1112 1009 1144
rect 1041 1112 1077 1144
rect 1109 1112 1145 1144
rect 1177 1112 1213 1144
rect 1245 1112 1281 1144
rect 1313 1112 1349 1144
rect 1381 1112 1417 1144
rect 1449 1112 1485 1144
rect 1517 1112 1553 1144
rect 1585 1112 1621 1144
rect 1653 1112 1678 1144
rect 712 1090 1678 1112
rect 712 868 1678 890
rect 712 836 737 868
rect 769 836 805 868
rect 837 836 1678 868
rect 712 822 1678 836
rect 2106 1144 2992 1166
rect 2106 1112 2125 1144
rect 2157 1112 2193 1144
rect 2225 1112 2261 1144
rect 2293 1112 2329 1144
rect 2361 1112 2397 1144
rect 2429 1112 2465 1144
rect 2497 1112 2533 1144
rect 2565 1112 2601 1144
rect 2633 1112 2669 1144
rect 2701 1112 2737 1144
rect 2769 1112 2805 1144
rect 2837 1112 2873 1144
rect 2905 1112 2941 1144
rect 2973 1112 2992 1144
rect 2106 1090 2992 1112
rect 3072 982 3132 996
rect 3072 950 3086 982
rect 3118 950 3132 982
rect 3072 936 3132 950
rect 3212 982 3272 996
rect 3212 950 3226 982
rect 3258 950 3272 982
rect 3212 936 3272 950
rect 3072 922 3102 936
rect 3212 922 3242 936
rect 2106 868 2992 890
rect 2106 836 2125 868
rect 2157 836 2193 868
rect 2225 836 2992 868
rect 2106 822 2992 836
rect 3072 882 3102 896
rect 3212 882 3242 896
rect 3072 868 3132 882
rect 3072 836 3086 868
rect 3118 836 3132 868
rect 3072 822 3132 836
rect 3212 868 3272 882
rect 3212 836 3226 868
rect 3258 836 3272 868
rect 3212 822 3272 836
rect 940 536 1040 550
rect 940 504 974 536
rect 1006 504 1040 536
rect 940 482 1040 504
rect 82 142 142 156
rect 82 110 96 142
rect 128 126 142 142
rect 940 434 1040 456
rect 940 402 974 434
rect 1006 402 1040 434
rect 940 388 1040 402
rect 940 246 1040 260
rect 940 214 974 246
rect 1006 214 1040 246
rect 2780 660 2848 676
rect 2780 628 2794 660
rect 2826 628 2848 660
rect 2780 592 2848 628
rect 2780 560 2794 592
rect 2826 560 2848 592
rect 2780 524 2848 560
rect 2780 492 2794 524
rect 2826 492 2848 524
rect 2780 476 2848 492
rect 2874 660 2956 676
rect 2874 628 2896 660
rect 2928 646 2956 660
rect 2982 662 3056 676
rect 2982 646 3010 662
rect 2928 628 2942 646
rect 2874 592 2942 628
rect 2874 560 2896 592
rect 2928 560 2942 592
rect 2874 524 2942 560
rect 2874 492 2896 524
rect 2928 492 2942 524
rect 2874 476 2942 492
rect 2996 630 3010 646
rect 3042 630 3056 662
rect 2996 616 3056 630
rect 940 192 1040 214
rect 196 142 264 156
rect 196 126 210 142
rect 128 110 156 126
rect 82 96 156 110
rect 182 110 210 126
rect 242 110 264 142
rect 182 96 264 110
rect 290 96 372 156
rect 398 142 466 156
rect 398 110 420 142
rect 452 110 466 142
rect 398 96 466 110
rect 508 142 576 156
rect 508 110 522 142
rect 554 110 576 142
rect 508 96 576 110
rect 602 96 722 156
rect 748 142 816 156
rect 748 110 770 142
rect 802 110 816 142
rect 748 96 816 110
rect 940 144 1040 166
rect 940 112 974 144
rect 1006 112 1040 144
rect 940 98 1040 112
<< pdiff >>
rect 82 662 156 676
rect 82 630 96 662
rect 128 632 156 662
rect 182 660 264 676
rect 182 632 210 660
rect 128 630 142 632
rect 82 616 142 630
rect 196 628 210 632
rect 242 628 264 660
rect 196 592 264 628
rect 196 560 210 592
rect 242 560 264 592
rect 196 524 264 560
rect 196 492 210 524
rect 242 492 264 524
rect 196 476 264 492
rect 290 660 372 676
rect 290 628 312 660
rect 344 628 372 660
rect 290 592 372 628
rect 290 560 312 592
rect 344 560 372 592
rect 290 556 372 560
rect 398 632 576 676
rect 398 600 471 632
rect 503 600 576 632
rect 398 556 576 600
rect 602 660 722 676
rect 602 628 649 660
rect 681 628 722 660
rect 602 592 722 628
rect 602 560 649 592
rect 681 560 722 592
rect 602 556 722 560
rect 290 524 358 556
rect 290 492 312 524
rect 344 492 358 524
rect 290 476 358 492
rect 616 524 722 556
rect 616 492 649 524
rect 681 492 722 524
rect 616 476 722 492
rect 748 660 816 676
rect 748 628 770 660
rect 802 628 816 660
rect 748 592 816 628
rect 1300 653 1368 676
rect 1300 621 1314 653
rect 1346 621 1368 653
rect 748 560 770 592
rect 802 560 816 592
rect 748 524 816 560
rect 1300 585 1368 621
rect 1300 553 1314 585
rect 1346 553 1368 585
rect 748 492 770 524
rect 802 492 816 524
rect 748 476 816 492
rect 1300 517 1368 553
rect 1300 485 1314 517
rect 1346 485 1368 517
rect 1300 449 1368 485
rect 1300 417 1314 449
rect 1346 417 1368 449
rect 1300 381 1368 417
rect 1300 349 1314 381
rect 1346 349 1368 381
rect 1300 326 1368 349
rect 1394 653 1470 676
rect 1394 621 1416 653
rect 1448 621 1470 653
rect 1394 585 1470 621
rect 1394 553 1416 585
rect 1448 553 1470 585
rect 1394 517 1470 553
rect 1394 485 1416 517
rect 1448 485 1470 517
rect 1394 449 1470 485
rect 1394 417 1416 449
rect 1448 417 1470 449
rect 1394 381 1470 417
rect 1394 349 1416 381
rect 1448 349 1470 381
rect 1394 326 1470 349
rect 1496 653 1578 676
rect 1496 621 1518 653
rect 1550 646 1578 653
rect 1778 662 1866 676
rect 1778 646 1806 662
rect 1550 621 1564 646
rect 1496 585 1564 621
rect 1496 553 1518 585
rect 1550 553 1564 585
rect 1496 517 1564 553
rect 1496 485 1518 517
rect 1550 485 1564 517
rect 1496 449 1564 485
rect 1496 417 1518 449
rect 1550 417 1564 449
rect 1496 381 1564 417
rect 1496 349 1518 381
rect 1550 349 1564 381
rect 1496 326 1564 349
rect 1792 630 1806 646
rect 1838 646 1866 662
rect 2066 653 2148 676
rect 2066 646 2094 653
rect 1838 630 1852 646
rect 1792 616 1852 630
rect 2080 621 2094 646
rect 2126 621 2148 653
rect 2080 585 2148 621
rect 2080 553 2094 585
rect 2126 553 2148 585
rect 2080 517 2148 553
rect 2080 485 2094 517
rect 2126 485 2148 517
rect 2080 449 2148 485
rect 2080 417 2094 449
rect 2126 417 2148 449
rect 2080 381 2148 417
rect 2080 349 2094 381
rect 2126 349 2148 381
rect 2080 326 2148 349
rect 2174 653 2250 676
rect 2174 621 2196 653
rect 2228 621 2250 653
rect 2174 585 2250 621
rect 2174 553 2196 585
rect 2228 553 2250 585
rect 2174 517 2250 553
rect 2174 485 2196 517
rect 2228 485 2250 517
rect 2174 449 2250 485
rect 2174 417 2196 449
rect 2228 417 2250 449
rect 2174 381 2250 417
rect 2174 349 2196 381
rect 2228 349 2250 381
rect 2174 326 2250 349
rect 2276 653 2344 676
rect 2276 621 2298 653
rect 2330 621 2344 653
rect 2276 585 2344 621
rect 2386 662 2454 676
rect 2386 630 2400 662
rect 2432 630 2454 662
rect 2386 616 2454 630
rect 2480 662 2562 676
rect 2480 630 2508 662
rect 2540 630 2562 662
rect 2480 616 2562 630
rect 2276 553 2298 585
rect 2330 553 2344 585
rect 2276 517 2344 553
rect 2276 485 2298 517
rect 2330 485 2344 517
rect 2276 449 2344 485
rect 2276 417 2298 449
rect 2330 417 2344 449
rect 2276 381 2344 417
rect 2276 349 2298 381
rect 2330 349 2344 381
rect 2276 326 2344 349
rect 2494 594 2562 616
rect 2494 562 2508 594
rect 2540 562 2562 594
rect 2494 526 2562 562
rect 2494 494 2508 526
rect 2540 494 2562 526
rect 2494 458 2562 494
rect 2494 426 2508 458
rect 2540 426 2562 458
rect 2494 390 2562 426
rect 2494 358 2508 390
rect 2540 358 2562 390
rect 2494 322 2562 358
rect 2494 290 2508 322
rect 2540 290 2562 322
rect 2494 276 2562 290
rect 2588 662 2656 676
rect 2588 630 2610 662
rect 2642 630 2656 662
rect 2588 594 2656 630
rect 2588 562 2610 594
rect 2642 562 2656 594
rect 2588 526 2656 562
rect 2588 494 2610 526
rect 2642 494 2656 526
rect 2588 458 2656 494
rect 2588 426 2610 458
rect 2642 426 2656 458
rect 2588 390 2656 426
rect 2588 358 2610 390
rect 2642 358 2656 390
rect 2588 322 2656 358
rect 2588 290 2610 322
rect 2642 290 2656 322
rect 2588 276 2656 290
<< ndiffc >>
rect 737 1388 769 1420
rect 805 1388 837 1420
rect 873 1388 905 1420
rect 941 1388 973 1420
rect 1009 1388 1041 1420
rect 1077 1388 1109 1420
rect 1145 1388 1177 1420
rect 1213 1388 1245 1420
rect 1281 1388 1313 1420
rect 1349 1388 1381 1420
rect 1417 1388 1449 1420
rect 1485 1388 1517 1420
rect 1553 1388 1585 1420
rect 1621 1388 1653 1420
rect 2125 1388 2157 1420
rect 2193 1388 2225 1420
rect 2261 1388 2293 1420
rect 2329 1388 2361 1420
rect 2397 1388 2429 1420
rect 2465 1388 2497 1420
rect 2533 1388 2565 1420
rect 2601 1388 2633 1420
rect 2669 1388 2701 1420
rect 2737 1388 2769 1420
rect 2805 1388 2837 1420
rect 2873 1388 2905 1420
rect 2941 1388 2973 1420
rect 737 1112 769 1144
rect 805 1112 837 1144
rect 873 1112 905 1144
rect 941 1112 973 1144
rect 1009 1112 1041 1144
rect 1077 1112 1109 1144
rect 1145 1112 1177 1144
rect 1213 1112 1245 1144
rect 1281 1112 1313 1144
rect 1349 1112 1381 1144
rect 1417 1112 1449 1144
rect 1485 1112 1517 1144
rect 1553 1112 1585 1144
rect 1621 1112 1653 1144
rect 737 836 769 868
rect 805 836 837 868
rect 2125 1112 2157 1144
rect 2193 1112 2225 1144
rect 2261 1112 2293 1144
rect 2329 1112 2361 1144
rect 2397 1112 2429 1144
rect 2465 1112 2497 1144
rect 2533 1112 2565 1144
rect 2601 1112 2633 1144
rect 2669 1112 2701 1144
rect 2737 1112 2769 1144
rect 2805 1112 2837 1144
rect 2873 1112 2905 1144
rect 2941 1112 2973 1144
rect 3086 950 3118 982
rect 3226 950 3258 982
rect 2125 836 2157 868
rect 2193 836 2225 868
rect 3086 836 3118 868
rect 3226 836 3258 868
rect 974 504 1006 536
rect 96 110 128 142
rect 974 402 1006 434
rect 974 214 1006 246
rect 2794 628 2826 660
rect 2794 560 2826 592
rect 2794 492 2826 524
rect 2896 628 2928 660
rect 2896 560 2928 592
rect 2896 492 2928 524
rect 3010 630 3042 662
rect 210 110 242 142
rect 420 110 452 142
rect 522 110 554 142
rect 770 110 802 142
rect 974 112 1006 144
<< pdiffc >>
rect 96 630 128 662
rect 210 628 242 660
rect 210 560 242 592
rect 210 492 242 524
rect 312 628 344 660
rect 312 560 344 592
rect 471 600 503 632
rect 649 628 681 660
rect 649 560 681 592
rect 312 492 344 524
rect 649 492 681 524
rect 770 628 802 660
rect 1314 621 1346 653
rect 770 560 802 592
rect 1314 553 1346 585
rect 770 492 802 524
rect 1314 485 1346 517
rect 1314 417 1346 449
rect 1314 349 1346 381
rect 1416 621 1448 653
rect 1416 553 1448 585
rect 1416 485 1448 517
rect 1416 417 1448 449
rect 1416 349 1448 381
rect 1518 621 1550 653
rect 1518 553 1550 585
rect 1518 485 1550 517
rect 1518 417 1550 449
rect 1518 349 1550 381
rect 1806 630 1838 662
rect 2094 621 2126 653
rect 2094 553 2126 585
rect 2094 485 2126 517
rect 2094 417 2126 449
rect 2094 349 2126 381
rect 2196 621 2228 653
rect 2196 553 2228 585
rect 2196 485 2228 517
rect 2196 417 2228 449
rect 2196 349 2228 381
rect 2298 621 2330 653
rect 2400 630 2432 662
rect 2508 630 2540 662
rect 2298 553 2330 585
rect 2298 485 2330 517
rect 2298 417 2330 449
rect 2298 349 2330 381
rect 2508 562 2540 594
rect 2508 494 2540 526
rect 2508 426 2540 458
rect 2508 358 2540 390
rect 2508 290 2540 322
rect 2610 630 2642 662
rect 2610 562 2642 594
rect 2610 494 2642 526
rect 2610 426 2642 458
rect 2610 358 2642 390
rect 2610 290 2642 322
<< psubdiff >>
rect 0 1528 3456 1542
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
rect 2656 1496 2720 1528
rect 2752 1496 2816 1528
rect 2848 1496 2912 1528
rect 2944 1496 3008 1528
rect 3040 1496 3104 1528
rect 3136 1496 3200 1528
rect 3232 1496 3296 1528
rect 3328 1496 3392 1528
rect 3424 1496 3456 1528
rect 0 1482 3456 1496
rect 0 16 3456 30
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
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3392 16
rect 3424 -16 3456 16
rect 0 -30 3456 -16
<< nsubdiff >>
rect 0 772 82 786
rect 0 740 25 772
rect 57 740 82 772
rect 0 726 82 740
rect 1804 274 1894 288
rect 1804 242 1832 274
rect 1864 242 1894 274
rect 1804 228 1894 242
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
rect 2720 1496 2752 1528
rect 2816 1496 2848 1528
rect 2912 1496 2944 1528
rect 3008 1496 3040 1528
rect 3104 1496 3136 1528
rect 3200 1496 3232 1528
rect 3296 1496 3328 1528
rect 3392 1496 3424 1528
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
rect 2720 -16 2752 16
rect 2816 -16 2848 16
rect 2912 -16 2944 16
rect 3008 -16 3040 16
rect 3104 -16 3136 16
rect 3200 -16 3232 16
rect 3296 -16 3328 16
rect 3392 -16 3424 16
<< nsubdiffcont >>
rect 25 740 57 772
rect 1832 242 1864 274
<< poly >>
rect 676 1166 712 1366
rect 1678 1290 1778 1366
rect 1678 1276 1870 1290
rect 1678 1244 1824 1276
rect 1856 1244 1870 1276
rect 1678 1230 1870 1244
rect 1678 1166 1778 1230
rect 1718 1090 1778 1166
rect 559 996 619 1010
rect 559 964 573 996
rect 605 964 619 996
rect 559 950 619 964
rect 355 876 415 890
rect 355 844 369 876
rect 401 844 415 876
rect 355 830 415 844
rect 156 676 182 712
rect 264 676 290 712
rect 372 676 398 830
rect 576 676 602 950
rect 676 890 712 1090
rect 1678 890 1778 1090
rect 1368 752 1496 766
rect 1368 720 1416 752
rect 1448 720 1496 752
rect 722 676 748 712
rect 1368 706 1496 720
rect 1718 712 1778 890
rect 2006 1166 2106 1366
rect 2992 1200 3028 1366
rect 3212 1200 3272 1213
rect 2992 1199 3272 1200
rect 2992 1167 3226 1199
rect 3258 1167 3272 1199
rect 2992 1166 3272 1167
rect 2006 1090 2066 1166
rect 3212 1153 3272 1166
rect 2006 890 2106 1090
rect 2992 922 3028 1090
rect 3290 925 3350 939
rect 3290 922 3304 925
rect 2992 896 3072 922
rect 3102 896 3138 922
rect 3176 896 3212 922
rect 3242 896 3304 922
rect 2992 890 3028 896
rect 2006 712 2066 890
rect 3290 893 3304 896
rect 3336 893 3350 925
rect 3290 879 3350 893
rect 1368 676 1394 706
rect 1470 676 1496 706
rect 1578 676 1778 712
rect 1866 676 2066 712
rect 2148 752 2276 766
rect 2148 720 2196 752
rect 2228 720 2276 752
rect 2148 706 2276 720
rect 2148 676 2174 706
rect 2250 676 2276 706
rect 2454 676 2480 712
rect 2562 676 2588 712
rect 2848 676 2874 712
rect 2956 676 2982 712
rect 156 270 182 632
rect 264 270 290 476
rect 372 320 398 556
rect 576 430 602 556
rect 860 586 920 600
rect 860 554 874 586
rect 906 554 920 586
rect 860 540 920 554
rect 876 482 904 540
rect 559 416 619 430
rect 559 384 573 416
rect 605 384 619 416
rect 722 400 748 476
rect 876 456 940 482
rect 1040 456 1076 482
rect 559 370 619 384
rect 705 386 765 400
rect 156 256 290 270
rect 326 306 398 320
rect 326 274 340 306
rect 372 274 398 306
rect 326 260 398 274
rect 156 224 207 256
rect 239 224 290 256
rect 156 192 290 224
rect 156 126 182 192
rect 264 156 290 192
rect 372 156 398 260
rect 576 156 602 370
rect 705 354 719 386
rect 751 354 765 386
rect 705 340 765 354
rect 722 156 748 340
rect 876 192 904 456
rect 1578 386 1778 646
rect 1866 486 2066 646
rect 1866 454 1924 486
rect 1956 454 2066 486
rect 1866 440 2066 454
rect 1578 354 1634 386
rect 1666 354 1778 386
rect 1578 340 1778 354
rect 1368 290 1394 326
rect 1470 290 1496 326
rect 2148 290 2174 326
rect 2250 290 2276 326
rect 2454 250 2480 616
rect 2848 300 2874 476
rect 2956 400 2982 646
rect 2920 386 2982 400
rect 2920 354 2935 386
rect 2967 354 2982 386
rect 2920 340 2982 354
rect 2848 286 2940 300
rect 2284 236 2480 250
rect 2284 204 2298 236
rect 2330 204 2480 236
rect 2562 226 2588 276
rect 2848 254 2894 286
rect 2926 254 2940 286
rect 2848 240 2940 254
rect 876 166 940 192
rect 1040 166 1076 192
rect 2284 190 2480 204
rect 2545 212 2605 226
rect 2545 180 2559 212
rect 2591 180 2605 212
rect 2545 166 2605 180
rect 156 60 182 96
rect 264 60 290 96
rect 372 60 398 96
rect 576 60 602 96
rect 722 60 748 96
<< polycont >>
rect 1824 1244 1856 1276
rect 573 964 605 996
rect 369 844 401 876
rect 1416 720 1448 752
rect 3226 1167 3258 1199
rect 3304 893 3336 925
rect 2196 720 2228 752
rect 874 554 906 586
rect 573 384 605 416
rect 340 274 372 306
rect 207 224 239 256
rect 719 354 751 386
rect 1924 454 1956 486
rect 1634 354 1666 386
rect 2935 354 2967 386
rect 2298 204 2330 236
rect 2894 254 2926 286
rect 2559 180 2591 212
<< metal1 >>
rect 0 1528 3456 1556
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
rect 2656 1496 2720 1528
rect 2752 1496 2816 1528
rect 2848 1496 2912 1528
rect 2944 1496 3008 1528
rect 3040 1496 3104 1528
rect 3136 1496 3200 1528
rect 3232 1496 3296 1528
rect 3328 1496 3392 1528
rect 3424 1496 3456 1528
rect 0 1468 3456 1496
rect 727 1412 737 1420
rect 662 1388 737 1412
rect 769 1388 805 1420
rect 837 1388 873 1420
rect 905 1388 941 1420
rect 973 1388 1009 1420
rect 1041 1388 1077 1420
rect 1109 1388 1145 1420
rect 1177 1388 1213 1420
rect 1245 1388 1281 1420
rect 1313 1388 1349 1420
rect 1381 1388 1417 1420
rect 1449 1388 1485 1420
rect 1517 1388 1553 1420
rect 1585 1388 1621 1420
rect 1653 1388 1663 1420
rect 2115 1412 2125 1420
rect 2070 1388 2125 1412
rect 2157 1388 2193 1420
rect 2225 1388 2261 1420
rect 2293 1388 2329 1420
rect 2361 1388 2397 1420
rect 2429 1388 2465 1420
rect 2497 1388 2533 1420
rect 2565 1388 2601 1420
rect 2633 1388 2669 1420
rect 2701 1388 2737 1420
rect 2769 1388 2805 1420
rect 2837 1388 2873 1420
rect 2905 1388 2941 1420
rect 2973 1388 2983 1420
rect 662 1380 760 1388
rect 2070 1380 2166 1388
rect 662 1144 694 1380
rect 1818 1330 1862 1340
rect 1818 1290 1820 1330
rect 1860 1290 1862 1330
rect 1818 1280 1862 1290
rect 1824 1276 1856 1280
rect 1824 1234 1856 1244
rect 2070 1144 2102 1380
rect 3080 1330 3124 1340
rect 3080 1290 3082 1330
rect 3122 1290 3124 1330
rect 3080 1280 3124 1290
rect 3298 1330 3342 1340
rect 3298 1290 3300 1330
rect 3340 1290 3342 1330
rect 3298 1280 3342 1290
rect 662 1112 737 1144
rect 769 1112 805 1144
rect 837 1112 873 1144
rect 905 1112 941 1144
rect 973 1112 1009 1144
rect 1041 1112 1077 1144
rect 1109 1112 1145 1144
rect 1177 1112 1213 1144
rect 1245 1112 1281 1144
rect 1313 1112 1349 1144
rect 1381 1112 1417 1144
rect 1449 1112 1485 1144
rect 1517 1112 1553 1144
rect 1585 1112 1621 1144
rect 1653 1112 1663 1144
rect 2070 1112 2125 1144
rect 2157 1112 2193 1144
rect 2225 1112 2261 1144
rect 2293 1112 2329 1144
rect 2361 1112 2397 1144
rect 2429 1112 2465 1144
rect 2497 1112 2533 1144
rect 2565 1112 2601 1144
rect 2633 1112 2669 1144
rect 2701 1112 2737 1144
rect 2769 1112 2805 1144
rect 2837 1112 2873 1144
rect 2905 1112 2941 1144
rect 2973 1112 2983 1144
rect 567 1060 611 1070
rect 567 1020 569 1060
rect 609 1020 611 1060
rect 567 1010 611 1020
rect 573 996 605 1010
rect 573 954 605 964
rect 662 876 694 1112
rect 2070 1070 2102 1112
rect 2064 1060 2108 1070
rect 2064 1020 2066 1060
rect 2106 1020 2108 1060
rect 2064 1010 2108 1020
rect 359 844 369 876
rect 401 868 694 876
rect 2070 868 2102 1010
rect 3086 982 3118 1280
rect 3226 1199 3258 1209
rect 3226 982 3258 1167
rect 3076 950 3086 982
rect 3118 950 3128 982
rect 3216 950 3226 982
rect 3258 950 3268 982
rect 3304 925 3336 1280
rect 3304 883 3336 893
rect 401 844 737 868
rect 662 836 737 844
rect 769 836 805 868
rect 837 836 860 868
rect 2070 836 2125 868
rect 2157 836 2193 868
rect 2225 836 2254 868
rect 3076 836 3086 868
rect 3118 836 3128 868
rect 3216 836 3226 868
rect 3258 836 3268 868
rect 3086 800 3118 836
rect 3226 800 3258 836
rect 0 772 3456 800
rect 0 740 25 772
rect 57 752 3456 772
rect 57 740 1416 752
rect 0 720 1416 740
rect 1448 720 2196 752
rect 2228 720 3456 752
rect 0 712 3456 720
rect 96 662 128 672
rect 96 350 128 630
rect 210 660 242 712
rect 210 592 242 628
rect 210 524 242 560
rect 210 482 242 492
rect 312 660 344 670
rect 312 592 344 628
rect 312 524 344 560
rect 312 448 344 492
rect 471 632 503 712
rect 471 482 503 600
rect 649 660 681 670
rect 649 592 681 628
rect 649 524 681 560
rect 306 438 350 448
rect 306 398 308 438
rect 348 416 350 438
rect 573 416 605 426
rect 348 398 573 416
rect 306 388 573 398
rect 312 384 573 388
rect 90 340 134 350
rect 90 300 92 340
rect 132 300 134 340
rect 90 290 134 300
rect 340 306 372 316
rect 96 142 128 290
rect 340 260 372 274
rect 170 256 280 260
rect 170 224 207 256
rect 239 224 280 256
rect 170 220 280 224
rect 334 250 378 260
rect 334 210 336 250
rect 376 210 378 250
rect 334 200 378 210
rect 96 100 128 110
rect 210 142 242 152
rect 210 44 242 110
rect 420 142 452 384
rect 573 374 605 384
rect 649 276 681 492
rect 770 660 802 712
rect 770 592 802 628
rect 770 524 802 560
rect 874 586 906 712
rect 874 544 906 554
rect 1314 653 1346 663
rect 1314 585 1346 621
rect 944 540 1036 542
rect 944 500 970 540
rect 1010 500 1036 540
rect 944 498 1036 500
rect 1314 517 1346 553
rect 1416 653 1448 663
rect 1416 585 1448 621
rect 1416 550 1448 553
rect 1518 653 1550 663
rect 1518 585 1550 621
rect 770 482 802 492
rect 1410 540 1454 550
rect 1410 500 1412 540
rect 1452 500 1454 540
rect 1410 490 1416 500
rect 1314 449 1346 485
rect 944 438 1036 440
rect 944 398 970 438
rect 1010 398 1036 438
rect 944 396 1036 398
rect 719 386 751 396
rect 1314 381 1346 417
rect 751 354 782 360
rect 719 340 782 354
rect 719 320 740 340
rect 738 300 740 320
rect 780 300 782 340
rect 738 290 782 300
rect 522 260 681 276
rect 516 250 681 260
rect 1314 286 1346 349
rect 1448 490 1454 500
rect 1518 517 1550 553
rect 1806 662 1878 672
rect 1838 630 1878 662
rect 1806 590 1878 630
rect 1806 550 1828 590
rect 1868 550 1878 590
rect 1806 548 1878 550
rect 2094 653 2126 663
rect 2094 585 2126 621
rect 1416 449 1448 485
rect 1416 381 1448 417
rect 1416 339 1448 349
rect 2094 517 2126 553
rect 1550 485 1924 486
rect 1518 454 1924 485
rect 1956 454 1966 486
rect 1518 449 1550 454
rect 2094 449 2126 485
rect 1518 381 1550 417
rect 2088 420 2094 430
rect 2196 653 2228 663
rect 2196 585 2228 621
rect 2196 517 2228 553
rect 2196 449 2228 485
rect 2126 420 2132 430
rect 2088 386 2090 420
rect 1624 354 1634 386
rect 1666 380 2090 386
rect 2130 380 2132 420
rect 1666 354 2094 380
rect 1518 286 1550 349
rect 2126 370 2132 380
rect 2298 653 2330 663
rect 2298 585 2330 621
rect 2298 517 2330 553
rect 2298 449 2330 485
rect 2196 381 2228 417
rect 2094 339 2126 349
rect 2292 420 2298 430
rect 2400 662 2432 672
rect 2330 420 2336 430
rect 2292 380 2294 420
rect 2334 380 2336 420
rect 2292 370 2298 380
rect 1314 254 1550 286
rect 1804 278 1894 280
rect 516 210 518 250
rect 558 244 681 250
rect 944 250 1036 252
rect 558 210 560 244
rect 516 200 560 210
rect 944 210 970 250
rect 1010 210 1036 250
rect 1804 238 1828 278
rect 1868 238 1894 278
rect 1804 236 1894 238
rect 944 208 1036 210
rect 420 100 452 110
rect 522 142 554 200
rect 522 100 554 110
rect 770 142 802 152
rect 2196 144 2228 349
rect 2330 370 2336 380
rect 2298 236 2330 349
rect 2298 194 2330 204
rect 2400 212 2432 630
rect 2508 662 2540 672
rect 2508 600 2540 630
rect 2610 662 2642 672
rect 2502 594 2546 600
rect 2502 590 2508 594
rect 2540 590 2546 594
rect 2502 550 2504 590
rect 2544 550 2546 590
rect 2502 540 2546 550
rect 2610 594 2642 630
rect 2508 526 2540 540
rect 2508 458 2540 494
rect 2508 390 2540 426
rect 2508 322 2540 358
rect 2508 280 2540 290
rect 2610 526 2642 562
rect 2610 458 2642 494
rect 2610 390 2642 426
rect 2610 336 2642 358
rect 2794 660 2826 670
rect 2794 592 2826 628
rect 2794 524 2826 560
rect 2794 336 2826 492
rect 2896 660 2928 712
rect 2896 592 2928 628
rect 2896 524 2928 560
rect 2896 482 2928 492
rect 3010 662 3042 672
rect 2610 322 2826 336
rect 2924 390 2974 406
rect 2924 350 2931 390
rect 2971 350 2974 390
rect 2924 332 2974 350
rect 2642 304 2826 322
rect 2610 280 2642 290
rect 2894 286 2926 296
rect 2894 212 2926 254
rect 3010 212 3042 630
rect 2400 180 2559 212
rect 2591 180 3042 212
rect 964 112 974 144
rect 1006 112 2228 144
rect 770 44 802 110
rect 0 16 3456 44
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
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3392 16
rect 3424 -16 3456 16
rect 0 -44 3456 -16
<< via1 >>
rect 1820 1290 1860 1330
rect 3082 1290 3122 1330
rect 3300 1290 3340 1330
rect 569 1020 609 1060
rect 2066 1020 2106 1060
rect 308 398 348 438
rect 92 300 132 340
rect 336 210 376 250
rect 970 536 1010 540
rect 970 504 974 536
rect 974 504 1006 536
rect 1006 504 1010 536
rect 970 500 1010 504
rect 1412 517 1452 540
rect 1412 500 1416 517
rect 1416 500 1448 517
rect 1448 500 1452 517
rect 970 434 1010 438
rect 970 402 974 434
rect 974 402 1006 434
rect 1006 402 1010 434
rect 970 398 1010 402
rect 740 300 780 340
rect 1828 550 1868 590
rect 2090 417 2094 420
rect 2094 417 2126 420
rect 2126 417 2130 420
rect 2090 381 2130 417
rect 2090 380 2094 381
rect 2094 380 2126 381
rect 2126 380 2130 381
rect 2294 417 2298 420
rect 2298 417 2330 420
rect 2330 417 2334 420
rect 2294 381 2334 417
rect 2294 380 2298 381
rect 2298 380 2330 381
rect 2330 380 2334 381
rect 518 210 558 250
rect 970 246 1010 250
rect 970 214 974 246
rect 974 214 1006 246
rect 1006 214 1010 246
rect 970 210 1010 214
rect 1828 274 1868 278
rect 1828 242 1832 274
rect 1832 242 1864 274
rect 1864 242 1868 274
rect 1828 238 1868 242
rect 2504 562 2508 590
rect 2508 562 2540 590
rect 2540 562 2544 590
rect 2504 550 2544 562
rect 2931 386 2971 390
rect 2931 354 2935 386
rect 2935 354 2967 386
rect 2967 354 2971 386
rect 2931 350 2971 354
<< metal2 >>
rect 1810 1330 1870 1332
rect 3072 1330 3132 1332
rect 3290 1330 3350 1332
rect 1810 1290 1820 1330
rect 1860 1290 3082 1330
rect 3122 1290 3300 1330
rect 3340 1290 3350 1330
rect 1810 1288 1870 1290
rect 3072 1288 3132 1290
rect 3290 1288 3350 1290
rect 559 1060 619 1062
rect 2056 1060 2116 1062
rect 559 1020 569 1060
rect 609 1020 2066 1060
rect 2106 1020 2116 1060
rect 559 1018 619 1020
rect 2056 1018 2116 1020
rect 1818 590 1878 596
rect 2494 590 2554 592
rect 1818 550 1828 590
rect 1868 550 2504 590
rect 2544 550 2554 590
rect 960 540 1020 542
rect 1402 540 1462 542
rect 960 500 970 540
rect 1010 500 1412 540
rect 1452 500 1462 540
rect 960 498 1020 500
rect 1402 498 1462 500
rect 298 438 358 440
rect 960 438 1020 440
rect 298 398 308 438
rect 348 398 970 438
rect 1010 398 1020 438
rect 298 396 358 398
rect 960 396 1020 398
rect 82 340 142 342
rect 730 340 790 342
rect 82 300 92 340
rect 132 300 740 340
rect 780 300 790 340
rect 82 298 142 300
rect 730 298 790 300
rect 1818 278 1878 550
rect 2494 548 2554 550
rect 2080 420 2140 422
rect 2284 420 2344 422
rect 2080 380 2090 420
rect 2130 380 2294 420
rect 2334 400 2971 420
rect 2334 390 2973 400
rect 2334 380 2931 390
rect 2080 378 2140 380
rect 2284 378 2344 380
rect 2929 350 2931 380
rect 2971 350 2973 390
rect 2929 340 2973 350
rect 326 250 386 252
rect 508 250 568 252
rect 960 250 1020 252
rect 316 210 336 250
rect 376 210 518 250
rect 558 210 970 250
rect 1010 210 1020 250
rect 326 208 386 210
rect 508 208 568 210
rect 960 208 1020 210
rect 1818 238 1828 278
rect 1868 238 1878 278
rect 1818 160 1878 238
<< labels >>
rlabel metal1 0 -44 3456 44 0 VSS
port 5 nsew ground bidirectional
rlabel metal1 0 1468 3456 1556 0 VSS
port 5 nsew ground bidirectional
rlabel metal1 0 712 3456 800 0 VDD
port 3 nsew power bidirectional
rlabel metal1 170 220 280 260 0 A
port 1 nsew signal input
rlabel metal1 2610 304 2826 336 0 Y
port 2 nsew signal output
rlabel metal2 1818 160 1878 596 0 VDDH
port 4 nsew power bidirectional
rlabel metal1 112 400 112 400 0 AN
rlabel metal1 440 400 440 400 0 MA
rlabel metal1 600 260 600 260 0 MB
rlabel pdiffc 1330 440 1330 440 0 XA
rlabel pdiffc 1432 440 1432 440 0 JA
rlabel pdiffc 2110 500 2110 500 0 XB
rlabel pdiffc 2212 440 2212 440 0 JB
rlabel metal1 2416 400 2416 400 0 XBN
<< properties >>
string FIXED_BBOX 0 0 3456 1512
string LEFclass CORE
string LEFsite DoubleHeightSite
string LEFsymmetry Y
string MASKHINTS_PSD -14 792 60 1160 3308 792 3470 1160 -14 352 840 720 3284 352 3470 720
<< end >>
