magic
tech ihp-sg13g2
timestamp 1797700000
<< nwell >>
rect 0 480 80 660
rect 260 150 420 600
<< nsubdiff >>
rect 20 560 60 600
rect 300 500 420 530
<< nsubdiffcont >>
rect 32 572 48 588
<< metal1 >>
rect 1 356 672 400
rect 30 400 50 572
<< metal2 >>
rect 321 80 351 298
<< labels >>
rlabel metal2 321 80 351 298 0 VDDH
port 1 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 672 756
<< end >>
