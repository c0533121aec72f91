magic
tech ihp-sg13g2
timestamp 1797700000
<< metal1 >>
rect 0 0 20 172
<< end >>
