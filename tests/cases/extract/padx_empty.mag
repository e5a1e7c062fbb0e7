magic
tech sky130A
magscale 1 2
timestamp 0
<< end >>
