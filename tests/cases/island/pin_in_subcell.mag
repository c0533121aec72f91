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
use sub_pin pin_0
timestamp 1797700000
transform 1 0 321 0 1 80
box 0 0 30 218
<< properties >>
string FIXED_BBOX 0 0 672 756
<< end >>
