magic
tech ihp-sg13g2
timestamp 1797700000
<< metal2 >>
rect 0 0 30 218
<< labels >>
rlabel metal2 0 0 30 218 0 VDDH
port 1 nsew power bidirectional
<< end >>
