magic
tech ihp-sg13g2
timestamp 1797738804
<< checkpaint >>
rect -1000 -1022 1528 1778
<< nwell >>
rect 204 90 324 666
<< psubdiff >>
rect 0 764 528 771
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
rect 512 748 528 764
rect 0 741 528 748
rect 0 8 528 15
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
rect 512 -8 528 8
rect 0 -15 528 -8
<< nsubdiff >>
rect 228 623 300 630
rect 228 607 236 623
rect 252 607 276 623
rect 292 607 300 623
rect 228 600 300 607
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
<< nsubdiffcont >>
rect 236 607 252 623
rect 276 607 292 623
<< metal1 >>
rect 0 764 528 778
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
rect 512 748 528 764
rect 0 734 528 748
rect 231 625 297 628
rect 231 623 242 625
rect 262 623 297 625
rect 231 607 236 623
rect 262 607 276 623
rect 292 607 297 623
rect 231 605 242 607
rect 262 605 297 607
rect 231 602 297 605
rect 0 356 528 400
rect 0 8 528 22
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
rect 512 -8 528 8
rect 0 -22 528 -8
<< via1 >>
rect 242 623 262 625
rect 242 607 252 623
rect 252 607 262 623
rect 242 605 262 607
<< metal2 >>
rect 237 625 267 676
rect 237 605 242 625
rect 262 605 267 625
rect 237 458 267 605
<< labels >>
rlabel metal1 0 -22 528 22 0 VSS
port 3 nsew ground bidirectional
rlabel metal1 0 734 528 778 0 VSS
port 3 nsew ground bidirectional
rlabel metal1 0 356 528 400 0 VDD
port 1 nsew power bidirectional
rlabel metal2 237 458 267 676 0 VDDH
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 528 756
string LEFclass CORE
string LEFsite DoubleHeightSite
string LEFsymmetry Y
string MASKHINTS_PSD -7 396 535 580 -7 176 535 360
<< end >>
