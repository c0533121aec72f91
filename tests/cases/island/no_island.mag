magic
tech ihp-sg13g2
timestamp 1797700000
<< nwell >>
rect -24 175 120 581
<< ntapdiff >>
rect 0 363 96 393
<< ntapdiffcont >>
rect 40 370 56 386
<< properties >>
string FIXED_BBOX 0 0 96 756
<< end >>
