magic
tech ihp-sg13g2
timestamp 1797700000
<< nwell >>
rect 0 175 80 581
rect 280 150 440 600
<< nsubdiff >>
rect 300 500 420 530
<< ntapdiff >>
rect 10 363 70 393
<< metal2 >>
rect 321 80 351 297
<< labels >>
rlabel metal2 321 80 351 297 0 VDDH
port 1 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 672 756
<< end >>
