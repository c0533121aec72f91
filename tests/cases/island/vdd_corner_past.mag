magic
tech ihp-sg13g2
timestamp 1797700000
<< nwell >>
rect 0 175 80 400
rect 207 527 367 650
<< nsubdiff >>
rect 227 550 347 580
<< ntapdiff >>
rect 10 363 70 393
<< properties >>
string FIXED_BBOX 0 0 672 756
<< end >>
