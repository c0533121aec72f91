magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797700000
<< nwell >>
rect 560 300 880 1200
<< nsubdiff >>
rect 600 1000 840 1060
<< hvndiff >>
rect 138 60 240 180
<< metal2 >>
rect 642 160 702 596
<< labels >>
rlabel metal2 642 160 702 596 0 VDDH
port 1 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1344 1512
<< end >>
