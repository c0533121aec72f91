magic
tech ihp-sg13g2
timestamp 1797700000
<< nwell >>
rect 210 150 370 600
rect 592 175 672 581
<< nsubdiff >>
rect 230 500 350 530
<< ntapdiff >>
rect 602 363 662 393
<< metal2 >>
rect 321 80 351 298
<< labels >>
rlabel metal2 321 80 351 298 0 VDDH
port 1 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 672 756
<< end >>
