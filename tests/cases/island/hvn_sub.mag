magic
tech ihp-sg13g2
timestamp 1797700000
<< hvnmos >>
rect 0 0 48 100
<< end >>
