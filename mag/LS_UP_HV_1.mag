magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797798855
<< checkpaint >>
rect -2000 -2044 3920 3556
<< nwell >>
rect 184 1144 558 1332
rect 440 180 1472 784
<< nmos >>
rect 190 358 250 458
rect 194 96 220 156
<< pmos >>
rect 314 1210 340 1270
<< hvnmos >>
rect 750 954 840 1044
rect 922 954 1012 1354
rect 1094 954 1184 1014
rect 1260 954 1350 1014
rect 1528 954 1618 1354
<< hvpmos >>
rect 632 480 722 660
rect 804 600 924 660
rect 1102 600 1192 660
rect 636 304 726 364
rect 802 304 892 364
rect 968 304 1168 364
<< ndiff >>
rect 190 512 250 526
rect 190 480 204 512
rect 236 480 250 512
rect 190 458 250 480
rect 190 336 250 358
rect 190 304 204 336
rect 236 304 250 336
rect 190 290 250 304
rect 126 142 194 156
rect 126 110 140 142
rect 172 110 194 142
rect 126 96 194 110
rect 220 142 288 156
rect 220 110 242 142
rect 274 110 288 142
rect 220 96 288 110
<< pdiff >>
rect 246 1256 314 1270
rect 246 1224 260 1256
rect 292 1224 314 1256
rect 246 1210 314 1224
rect 340 1256 408 1270
rect 340 1224 362 1256
rect 394 1224 408 1256
rect 340 1210 408 1224
<< hvndiff >>
rect 854 1340 922 1354
rect 854 1308 868 1340
rect 900 1308 922 1340
rect 854 1272 922 1308
rect 854 1240 868 1272
rect 900 1240 922 1272
rect 854 1204 922 1240
rect 854 1172 868 1204
rect 900 1172 922 1204
rect 854 1136 922 1172
rect 854 1104 868 1136
rect 900 1104 922 1136
rect 854 1068 922 1104
rect 854 1044 868 1068
rect 682 1015 750 1044
rect 682 983 696 1015
rect 728 983 750 1015
rect 682 954 750 983
rect 840 1036 868 1044
rect 900 1036 922 1068
rect 840 1000 922 1036
rect 840 968 868 1000
rect 900 968 922 1000
rect 840 954 922 968
rect 1012 1340 1080 1354
rect 1012 1308 1034 1340
rect 1066 1308 1080 1340
rect 1012 1272 1080 1308
rect 1012 1240 1034 1272
rect 1066 1240 1080 1272
rect 1012 1204 1080 1240
rect 1012 1172 1034 1204
rect 1066 1172 1080 1204
rect 1012 1136 1080 1172
rect 1012 1104 1034 1136
rect 1066 1104 1080 1136
rect 1012 1068 1080 1104
rect 1012 1036 1034 1068
rect 1066 1036 1080 1068
rect 1460 1340 1528 1354
rect 1460 1308 1474 1340
rect 1506 1308 1528 1340
rect 1460 1272 1528 1308
rect 1460 1240 1474 1272
rect 1506 1240 1528 1272
rect 1460 1204 1528 1240
rect 1460 1172 1474 1204
rect 1506 1172 1528 1204
rect 1460 1136 1528 1172
rect 1460 1104 1474 1136
rect 1506 1104 1528 1136
rect 1460 1068 1528 1104
rect 1012 1014 1080 1036
rect 1460 1036 1474 1068
rect 1506 1036 1528 1068
rect 1012 1000 1094 1014
rect 1012 968 1034 1000
rect 1066 968 1094 1000
rect 1012 954 1094 968
rect 1184 1000 1260 1014
rect 1184 968 1206 1000
rect 1238 968 1260 1000
rect 1184 954 1260 968
rect 1350 1000 1418 1014
rect 1350 968 1372 1000
rect 1404 968 1418 1000
rect 1350 954 1418 968
rect 1460 1000 1528 1036
rect 1460 968 1474 1000
rect 1506 968 1528 1000
rect 1460 954 1528 968
rect 1618 1340 1686 1354
rect 1618 1308 1640 1340
rect 1672 1308 1686 1340
rect 1618 1272 1686 1308
rect 1618 1240 1640 1272
rect 1672 1240 1686 1272
rect 1618 1204 1686 1240
rect 1618 1172 1640 1204
rect 1672 1172 1686 1204
rect 1618 1136 1686 1172
rect 1618 1104 1640 1136
rect 1672 1104 1686 1136
rect 1618 1068 1686 1104
rect 1618 1036 1640 1068
rect 1672 1036 1686 1068
rect 1618 1000 1686 1036
rect 1618 968 1640 1000
rect 1672 968 1686 1000
rect 1618 954 1686 968
<< hvpdiff >>
rect 564 620 632 660
rect 564 588 578 620
rect 610 588 632 620
rect 564 552 632 588
rect 564 520 578 552
rect 610 520 632 552
rect 564 480 632 520
rect 722 620 804 660
rect 722 588 744 620
rect 776 600 804 620
rect 924 646 992 660
rect 924 614 946 646
rect 978 614 992 646
rect 924 600 992 614
rect 1034 646 1102 660
rect 1034 614 1048 646
rect 1080 614 1102 646
rect 1034 600 1102 614
rect 1192 646 1260 660
rect 1192 614 1214 646
rect 1246 614 1260 646
rect 1192 600 1260 614
rect 776 588 790 600
rect 722 552 790 588
rect 722 520 744 552
rect 776 520 790 552
rect 722 480 790 520
rect 568 350 636 364
rect 568 318 582 350
rect 614 318 636 350
rect 568 304 636 318
rect 726 350 802 364
rect 726 318 748 350
rect 780 318 802 350
rect 726 304 802 318
rect 892 350 968 364
rect 892 318 914 350
rect 946 318 968 350
rect 892 304 968 318
rect 1168 350 1236 364
rect 1168 318 1190 350
rect 1222 318 1236 350
rect 1168 304 1236 318
<< ndiffc >>
rect 204 480 236 512
rect 204 304 236 336
rect 140 110 172 142
rect 242 110 274 142
<< pdiffc >>
rect 260 1224 292 1256
rect 362 1224 394 1256
<< hvndiffc >>
rect 868 1308 900 1340
rect 868 1240 900 1272
rect 868 1172 900 1204
rect 868 1104 900 1136
rect 696 983 728 1015
rect 868 1036 900 1068
rect 868 968 900 1000
rect 1034 1308 1066 1340
rect 1034 1240 1066 1272
rect 1034 1172 1066 1204
rect 1034 1104 1066 1136
rect 1034 1036 1066 1068
rect 1474 1308 1506 1340
rect 1474 1240 1506 1272
rect 1474 1172 1506 1204
rect 1474 1104 1506 1136
rect 1474 1036 1506 1068
rect 1034 968 1066 1000
rect 1206 968 1238 1000
rect 1372 968 1404 1000
rect 1474 968 1506 1000
rect 1640 1308 1672 1340
rect 1640 1240 1672 1272
rect 1640 1172 1672 1204
rect 1640 1104 1672 1136
rect 1640 1036 1672 1068
rect 1640 968 1672 1000
<< hvpdiffc >>
rect 578 588 610 620
rect 578 520 610 552
rect 744 588 776 620
rect 946 614 978 646
rect 1048 614 1080 646
rect 1214 614 1246 646
rect 744 520 776 552
rect 582 318 614 350
rect 748 318 780 350
rect 914 318 946 350
rect 1190 318 1222 350
<< psubdiff >>
rect 0 1528 1920 1542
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
rect 1888 1496 1920 1528
rect 0 1482 1920 1496
rect 0 16 1920 30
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
rect 1888 -16 1920 16
rect 0 -30 1920 -16
<< nsubdiff >>
rect 450 1257 510 1282
rect 450 1225 464 1257
rect 496 1225 510 1257
rect 450 1200 510 1225
<< hvnsubdiff >>
rect 1278 355 1348 374
rect 1278 323 1297 355
rect 1329 323 1348 355
rect 1278 304 1348 323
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
<< nsubdiffcont >>
rect 464 1225 496 1257
<< hvnsubdiffcont >>
rect 1297 323 1329 355
<< poly >>
rect 937 1414 997 1428
rect 937 1390 951 1414
rect 922 1382 951 1390
rect 983 1390 997 1414
rect 1543 1414 1603 1428
rect 1543 1390 1557 1414
rect 983 1382 1012 1390
rect 922 1354 1012 1382
rect 1528 1382 1557 1390
rect 1589 1390 1603 1414
rect 1589 1382 1618 1390
rect 1528 1354 1618 1382
rect 314 1270 340 1306
rect 314 1120 340 1210
rect 297 1106 357 1120
rect 297 1074 311 1106
rect 343 1074 357 1106
rect 765 1104 825 1118
rect 765 1080 779 1104
rect 297 1060 357 1074
rect 750 1072 779 1080
rect 811 1080 825 1104
rect 811 1072 840 1080
rect 750 1044 840 1072
rect 1094 1014 1184 1050
rect 1260 1014 1350 1050
rect 247 772 307 786
rect 247 740 261 772
rect 293 740 307 772
rect 750 750 840 954
rect 922 918 1012 954
rect 1094 918 1184 954
rect 980 868 1040 882
rect 980 836 994 868
rect 1026 836 1040 868
rect 980 750 1040 836
rect 1109 880 1169 918
rect 1109 848 1123 880
rect 1155 848 1169 880
rect 1109 834 1169 848
rect 1260 772 1350 954
rect 1528 918 1618 954
rect 247 726 307 740
rect 264 458 290 726
rect 632 710 924 750
rect 980 710 1192 750
rect 1260 740 1289 772
rect 1321 740 1350 772
rect 1260 726 1350 740
rect 632 660 722 710
rect 804 660 924 710
rect 1102 660 1192 710
rect 804 564 924 600
rect 1102 564 1192 600
rect 154 358 190 458
rect 250 400 290 458
rect 632 444 722 480
rect 250 358 286 400
rect 636 364 726 400
rect 802 364 892 400
rect 968 364 1168 400
rect 636 268 726 304
rect 802 268 892 304
rect 968 268 1168 304
rect 651 256 711 268
rect 177 236 237 250
rect 177 204 191 236
rect 223 204 237 236
rect 651 224 665 256
rect 697 224 711 256
rect 651 210 711 224
rect 817 256 877 268
rect 817 224 831 256
rect 863 224 877 256
rect 817 210 877 224
rect 1038 256 1098 268
rect 1038 224 1052 256
rect 1084 224 1098 256
rect 1038 210 1098 224
rect 177 190 237 204
rect 194 156 220 190
rect 194 60 220 96
<< polycont >>
rect 951 1382 983 1414
rect 1557 1382 1589 1414
rect 311 1074 343 1106
rect 779 1072 811 1104
rect 261 740 293 772
rect 994 836 1026 868
rect 1123 848 1155 880
rect 1289 740 1321 772
rect 191 204 223 236
rect 665 224 697 256
rect 831 224 863 256
rect 1052 224 1084 256
<< metal1 >>
rect 0 1528 1920 1556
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
rect 1888 1496 1920 1528
rect 0 1468 1920 1496
rect 868 1340 900 1468
rect 937 1418 997 1428
rect 937 1378 947 1418
rect 987 1378 997 1418
rect 937 1368 997 1378
rect 868 1272 900 1308
rect 198 1266 242 1270
rect 198 1260 292 1266
rect 198 1220 200 1260
rect 240 1256 292 1260
rect 240 1224 260 1256
rect 240 1220 292 1224
rect 198 1214 292 1220
rect 362 1256 394 1266
rect 464 1257 496 1268
rect 394 1225 464 1256
rect 394 1224 496 1225
rect 362 1214 394 1224
rect 198 1210 242 1214
rect 350 1110 410 1112
rect 350 1106 360 1110
rect 301 1074 311 1106
rect 343 1074 360 1106
rect 350 1070 360 1074
rect 400 1070 410 1110
rect 350 1068 410 1070
rect 464 800 496 1224
rect 868 1204 900 1240
rect 765 1140 825 1142
rect 765 1100 775 1140
rect 815 1100 825 1140
rect 765 1098 779 1100
rect 769 1072 779 1098
rect 811 1098 825 1100
rect 868 1136 900 1172
rect 811 1072 821 1098
rect 868 1068 900 1104
rect 696 1015 728 1025
rect 568 1008 628 1010
rect 540 968 578 1008
rect 618 983 696 1008
rect 618 968 728 983
rect 868 1000 900 1036
rect 568 966 628 968
rect 868 958 900 968
rect 1034 1340 1066 1350
rect 1034 1272 1066 1308
rect 1034 1204 1066 1240
rect 1034 1136 1066 1172
rect 1034 1068 1066 1104
rect 1034 1000 1066 1036
rect 932 880 992 882
rect 932 868 942 880
rect 902 840 942 868
rect 982 868 992 880
rect 1034 868 1066 968
rect 1206 1000 1238 1468
rect 1474 1340 1506 1468
rect 1543 1418 1603 1428
rect 1543 1378 1553 1418
rect 1593 1378 1603 1418
rect 1543 1368 1603 1378
rect 1474 1272 1506 1308
rect 1474 1204 1506 1240
rect 1474 1136 1506 1172
rect 1640 1340 1672 1350
rect 1640 1272 1672 1308
rect 1640 1204 1672 1240
rect 1640 1142 1672 1172
rect 1474 1068 1506 1104
rect 1626 1140 1686 1142
rect 1626 1100 1636 1140
rect 1676 1100 1686 1140
rect 1626 1098 1686 1100
rect 1206 958 1238 968
rect 1372 1000 1404 1010
rect 1176 888 1236 890
rect 1176 880 1186 888
rect 982 840 994 868
rect 902 836 994 840
rect 1026 836 1066 868
rect 1113 848 1123 880
rect 1155 848 1186 880
rect 1226 880 1236 888
rect 1372 880 1404 968
rect 1474 1000 1506 1036
rect 1474 958 1506 968
rect 1640 1068 1672 1098
rect 1640 1000 1672 1036
rect 1640 958 1672 968
rect 1226 848 1404 880
rect 1176 846 1236 848
rect 0 772 1920 800
rect 0 740 261 772
rect 293 740 1289 772
rect 1321 740 1920 772
rect 0 712 1920 740
rect 932 650 992 656
rect 578 620 610 630
rect 568 548 578 592
rect 744 620 776 630
rect 610 590 628 592
rect 618 550 628 590
rect 610 548 628 550
rect 932 610 942 650
rect 982 610 992 650
rect 932 588 992 610
rect 1034 650 1094 656
rect 1034 610 1044 650
rect 1084 610 1094 650
rect 1034 588 1094 610
rect 1214 646 1246 656
rect 744 552 776 588
rect 194 480 204 512
rect 236 480 246 512
rect 578 510 610 520
rect 78 420 122 430
rect 78 380 80 420
rect 120 416 122 420
rect 194 416 246 480
rect 744 448 776 520
rect 726 446 786 448
rect 726 442 736 446
rect 120 384 246 416
rect 120 380 122 384
rect 78 370 122 380
rect 194 336 246 384
rect 194 304 204 336
rect 236 304 246 336
rect 582 410 736 442
rect 582 350 614 410
rect 726 406 736 410
rect 776 442 786 446
rect 1214 442 1246 614
rect 776 410 1329 442
rect 776 406 786 410
rect 726 404 786 406
rect 582 308 614 318
rect 748 350 780 360
rect 748 256 780 318
rect 914 350 946 360
rect 914 256 946 318
rect 1176 354 1236 360
rect 1176 314 1186 354
rect 1226 314 1236 354
rect 1176 296 1236 314
rect 1297 355 1329 410
rect 1297 313 1329 323
rect 1380 256 1412 712
rect 350 240 410 242
rect 181 236 360 240
rect 181 204 191 236
rect 223 204 360 236
rect 181 200 360 204
rect 400 200 410 240
rect 655 224 665 256
rect 697 224 780 256
rect 821 224 831 256
rect 863 224 946 256
rect 1042 224 1052 256
rect 1084 224 1412 256
rect 350 198 410 200
rect 78 152 122 156
rect 78 146 172 152
rect 78 106 80 146
rect 120 142 172 146
rect 120 110 140 142
rect 120 106 172 110
rect 78 100 172 106
rect 242 142 274 152
rect 78 96 122 100
rect 242 44 274 110
rect 0 16 1920 44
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
rect 1888 -16 1920 16
rect 0 -44 1920 -16
<< via1 >>
rect 947 1414 987 1418
rect 947 1382 951 1414
rect 951 1382 983 1414
rect 983 1382 987 1414
rect 947 1378 987 1382
rect 200 1220 240 1260
rect 360 1070 400 1110
rect 775 1104 815 1140
rect 775 1100 779 1104
rect 779 1100 811 1104
rect 811 1100 815 1104
rect 578 968 618 1008
rect 942 840 982 880
rect 1553 1414 1593 1418
rect 1553 1382 1557 1414
rect 1557 1382 1589 1414
rect 1589 1382 1593 1414
rect 1553 1378 1593 1382
rect 1636 1136 1676 1140
rect 1636 1104 1640 1136
rect 1640 1104 1672 1136
rect 1672 1104 1676 1136
rect 1636 1100 1676 1104
rect 1186 848 1226 888
rect 578 588 610 590
rect 610 588 618 590
rect 578 552 618 588
rect 578 550 610 552
rect 610 550 618 552
rect 942 646 982 650
rect 942 614 946 646
rect 946 614 978 646
rect 978 614 982 646
rect 942 610 982 614
rect 1044 646 1084 650
rect 1044 614 1048 646
rect 1048 614 1080 646
rect 1080 614 1084 646
rect 1044 610 1084 614
rect 80 380 120 420
rect 736 406 776 446
rect 1186 350 1226 354
rect 1186 318 1190 350
rect 1190 318 1222 350
rect 1222 318 1226 350
rect 1186 314 1226 318
rect 360 200 400 240
rect 80 106 120 146
<< metal2 >>
rect 945 1420 989 1428
rect 78 1418 989 1420
rect 78 1378 947 1418
rect 987 1378 989 1418
rect 78 1376 989 1378
rect 78 420 122 1376
rect 198 1260 242 1376
rect 945 1368 989 1376
rect 1551 1418 1595 1428
rect 1551 1378 1553 1418
rect 1593 1378 1595 1418
rect 1551 1282 1595 1378
rect 198 1220 200 1260
rect 240 1220 242 1260
rect 198 1210 242 1220
rect 358 1238 1595 1282
rect 78 380 80 420
rect 120 380 122 420
rect 78 146 122 380
rect 358 1110 402 1238
rect 358 1070 360 1110
rect 400 1070 402 1110
rect 765 1140 1686 1142
rect 765 1100 775 1140
rect 815 1100 1636 1140
rect 1676 1100 1686 1140
rect 765 1098 1686 1100
rect 358 240 402 1070
rect 576 1008 620 1018
rect 576 968 578 1008
rect 618 968 620 1008
rect 576 590 620 968
rect 940 880 984 890
rect 940 840 942 880
rect 982 840 984 880
rect 940 650 984 840
rect 940 610 942 650
rect 982 610 984 650
rect 940 600 984 610
rect 1042 650 1086 1098
rect 1042 610 1044 650
rect 1084 610 1086 650
rect 1042 600 1086 610
rect 1184 888 1228 898
rect 1184 848 1186 888
rect 1226 848 1228 888
rect 576 550 578 590
rect 618 550 620 590
rect 576 540 620 550
rect 358 200 360 240
rect 400 200 402 240
rect 358 190 402 200
rect 726 446 786 596
rect 726 406 736 446
rect 776 406 786 446
rect 726 160 786 406
rect 1184 354 1228 848
rect 1184 314 1186 354
rect 1226 314 1228 354
rect 1184 304 1228 314
rect 78 106 80 146
rect 120 106 122 146
rect 78 96 122 106
<< labels >>
rlabel metal1 0 -44 1920 44 0 VSS
port 5 nsew ground bidirectional
rlabel metal1 0 1468 1920 1556 0 VSS
port 5 nsew ground bidirectional
rlabel metal1 0 712 1920 800 0 VDD
port 3 nsew power bidirectional
rlabel metal1 181 200 410 240 0 A
port 1 nsew signal input
rlabel metal1 540 968 728 1008 0 Y
port 2 nsew signal output
rlabel metal2 726 160 786 596 0 VDDIO
port 4 nsew power bidirectional
rlabel via1 100 126 100 126 0 AN
rlabel metal1 1050 852 1050 852 0 Q
rlabel polycont 795 1088 795 1088 0 QB
rlabel metal1 1388 900 1388 900 0 VDDOFF
rlabel metal1 764 280 764 280 0 UP1
rlabel metal1 930 280 930 280 0 UP2
<< properties >>
string FIXED_BBOX 0 0 1920 1512
string LEFclass CORE
string LEFsite DoubleHeightSite
string LEFsymmetry Y
string MASKHINTS_PSD -14 792 60 1160 1860 792 1934 1160 -14 352 60 720 1860 352 1934 720
<< end >>
