magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797700000
<< nwell >>
rect 560 300 880 1200
<< nsubdiff >>
rect 600 1000 840 1060
<< hvndiff >>
rect 182 200 280 300
<< hvndiffc >>
rect 182 400 214 432
<< hvnmosesd >>
rect 182 600 280 700
<< hvndiffres >>
rect 182 800 280 900
<< hvnfet >>
rect 182 1000 280 1100
<< metal2 >>
rect 642 160 702 596
<< labels >>
rlabel metal2 642 160 702 596 0 VDDH
port 1 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1344 1512
<< end >>
