magic
tech ihp-sg13g2
timestamp 1797700000
<< nwell >>
rect 0 175 80 581
<< ntapdiff >>
rect 10 363 70 393
<< metal2 >>
rect 321 80 351 298
use sub_island island_0
timestamp 1797700000
transform 1 0 280 0 -1 539
box 0 0 160 450
<< labels >>
rlabel metal2 321 80 351 298 0 VDDH
port 1 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 672 756
<< end >>
