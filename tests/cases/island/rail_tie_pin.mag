magic
tech ihp-sg13g2
timestamp 1797700000
<< nwell >>
rect 0 175 80 581
rect 280 150 440 600
<< nsubdiff >>
rect 300 200 420 230
<< ntapdiff >>
rect 10 363 70 393
<< nsubdiffcont >>
rect 330 208 346 222
<< metal1 >>
rect 0 356 672 400
rect 330 222 346 282
rect 330 296 346 355
<< via1 >>
rect 330 282 346 296
<< metal2 >>
rect 321 80 351 298
<< labels >>
rlabel metal2 321 80 351 298 0 VDDH
port 1 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 672 756
<< end >>
