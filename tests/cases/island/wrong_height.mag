magic
tech ihp-sg13g2
timestamp 1797700000
<< nwell >>
rect 0 175 80 378
<< ntapdiff >>
rect 10 363 70 378
<< properties >>
string FIXED_BBOX 0 0 672 378
<< end >>
