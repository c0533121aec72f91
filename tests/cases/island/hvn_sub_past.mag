magic
tech ihp-sg13g2
timestamp 1797700000
<< nwell >>
rect 280 150 440 600
<< nsubdiff >>
rect 300 500 420 530
<< metal2 >>
rect 321 80 351 298
use hvn_sub device_0
timestamp 1797700000
transform -1 0 581 0 1 300
box 0 0 48 100
<< labels >>
rlabel metal2 321 80 351 298 0 VDDH
port 1 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 672 756
<< end >>
