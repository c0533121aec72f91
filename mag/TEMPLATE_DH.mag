magic
tech ihp-sg13g2
timestamp 1797754659
<< checkpaint >>
rect -1000 -1022 1576 1778
<< nwell >>
rect 210 90 366 666
<< psubdiff >>
rect 0 764 576 771
rect 0 748 16 764
rect 32 748 64 764
rect 80 748 112 764
rect 128 748 160 764
rect 176 748 208 764
rect 224 748 256 764
rect 272 748 304 764
rect 320 748 352 764
rect 368 748 400 764
rect 416 748 448 764
rect 464 748 496 764
rect 512 748 544 764
rect 560 748 576 764
rect 0 741 576 748
rect 0 8 576 15
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 400 8
rect 416 -8 448 8
rect 464 -8 496 8
rect 512 -8 544 8
rect 560 -8 576 8
rect 0 -15 576 -8
<< nsubdiff >>
rect 234 623 342 630
rect 234 607 260 623
rect 276 607 300 623
rect 316 607 342 623
rect 234 600 342 607
<< psubdiffcont >>
rect 16 748 32 764
rect 64 748 80 764
rect 112 748 128 764
rect 160 748 176 764
rect 208 748 224 764
rect 256 748 272 764
rect 304 748 320 764
rect 352 748 368 764
rect 400 748 416 764
rect 448 748 464 764
rect 496 748 512 764
rect 544 748 560 764
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
rect 160 -8 176 8
rect 208 -8 224 8
rect 256 -8 272 8
rect 304 -8 320 8
rect 352 -8 368 8
rect 400 -8 416 8
rect 448 -8 464 8
rect 496 -8 512 8
rect 544 -8 560 8
<< nsubdiffcont >>
rect 260 607 276 623
rect 300 607 316 623
<< metal1 >>
rect 0 764 576 778
rect 0 748 16 764
rect 32 748 64 764
rect 80 748 112 764
rect 128 748 160 764
rect 176 748 208 764
rect 224 748 256 764
rect 272 748 304 764
rect 320 748 352 764
rect 368 748 400 764
rect 416 748 448 764
rect 464 748 496 764
rect 512 748 544 764
rect 560 748 576 764
rect 0 734 576 748
rect 255 625 321 628
rect 255 623 284 625
rect 304 623 321 625
rect 255 607 260 623
rect 276 607 284 623
rect 316 607 321 623
rect 255 605 284 607
rect 304 605 321 607
rect 255 602 321 605
rect 0 356 576 400
rect 0 8 576 22
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 400 8
rect 416 -8 448 8
rect 464 -8 496 8
rect 512 -8 544 8
rect 560 -8 576 8
rect 0 -22 576 -8
<< via1 >>
rect 284 623 304 625
rect 284 607 300 623
rect 300 607 304 623
rect 284 605 304 607
<< metal2 >>
rect 279 625 309 676
rect 279 605 284 625
rect 304 605 309 625
rect 279 458 309 605
<< labels >>
rlabel metal1 0 -22 576 22 0 VSS
port 3 nsew ground bidirectional
rlabel metal1 0 734 576 778 0 VSS
port 3 nsew ground bidirectional
rlabel metal1 0 356 576 400 0 VDD
port 1 nsew power bidirectional
rlabel metal2 279 458 309 676 0 VDDH
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 576 756
string LEFclass CORE
string LEFsite DoubleHeightSite
string LEFsymmetry Y
string MASKHINTS_PSD -7 396 583 580 -7 176 583 360
<< end >>
