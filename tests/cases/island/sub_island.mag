magic
tech ihp-sg13g2
timestamp 1797700000
<< nwell >>
rect 0 0 160 450
<< nsubdiff >>
rect 20 50 140 80
<< end >>
