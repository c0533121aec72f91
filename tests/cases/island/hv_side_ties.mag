magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797700000
<< nwell >>
rect 560 300 880 1200
<< nsubdiff >>
rect 600 1000 840 1060
<< hvnsubdiff >>
rect 138 20 240 80
<< hvnsubdiffcont >>
rect 138 110 240 170
<< hvntapdiff >>
rect 138 200 240 260
<< hvntapdiffcont >>
rect 138 290 240 350
<< hvpsubdiff >>
rect 138 380 240 440
<< hvpsubdiffcont >>
rect 138 470 240 530
<< hvptapdiff >>
rect 138 560 240 620
<< hvptapdiffcont >>
rect 138 650 240 710
<< metal2 >>
rect 642 160 702 596
<< labels >>
rlabel metal2 642 160 702 596 0 VDDH
port 1 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1344 1512
<< end >>
