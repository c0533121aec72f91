magik
<< nwell >>
rect 0 0 10 10
