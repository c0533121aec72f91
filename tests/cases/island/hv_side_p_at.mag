magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797700000
<< nwell >>
rect 0 350 384 1162
rect 744 300 924 1200
<< nsubdiff >>
rect 792 1000 876 1060
<< ntapdiff >>
rect 20 726 140 786
<< hvpmos >>
rect 140 500 260 600
<< metal2 >>
rect 642 160 702 596
<< labels >>
rlabel metal2 642 160 702 596 0 VDDH
port 1 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1344 1512
<< end >>
