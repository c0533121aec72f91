magic
tech ihp-sg13g2
timestamp 1797792146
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
rect 234 149 342 156
rect 234 133 260 149
rect 276 133 300 149
rect 316 133 342 149
rect 234 126 342 133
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
rect 260 133 276 149
rect 300 133 316 149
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
rect 0 356 576 400
rect 255 151 321 154
rect 255 149 284 151
rect 304 149 321 151
rect 255 133 260 149
rect 276 133 284 149
rect 316 133 321 149
rect 255 131 284 133
rect 304 131 321 133
rect 255 128 321 131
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
rect 284 149 304 151
rect 284 133 300 149
rect 300 133 304 149
rect 284 131 304 133
<< metal2 >>
rect 279 151 309 298
rect 279 131 284 151
rect 304 131 309 151
rect 279 80 309 131
<< labels >>
rlabel metal1 0 -22 576 22 0 VSS
port 3 nsew ground bidirectional
rlabel metal1 0 734 576 778 0 VSS
port 3 nsew ground bidirectional
rlabel metal1 0 356 576 400 0 VDD
port 1 nsew power bidirectional
rlabel metal2 279 80 309 298 0 VDDH
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 576 756
string LEFclass CORE
string LEFsite DoubleHeightSite
string LEFsymmetry Y
string MASKHINTS_PSD -7 396 583 580 -7 176 583 360
<< end >>
