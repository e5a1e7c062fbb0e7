magic
tech sky130A
magscale 1 2
timestamp 1797805429
<< checkpaint >>
rect -1145 1360 1441 1436
rect -1145 1344 1860 1360
rect -1260 -1260 1860 1344
rect -1127 -1286 1423 -1260
<< nmos >>
rect 133 0 163 84
<< ndiff >>
rect 0 59 133 84
rect 0 25 24 59
rect 58 25 133 59
rect 0 0 133 25
rect 163 59 300 84
rect 163 25 242 59
rect 276 25 300 59
rect 163 0 300 25
<< ndiffc >>
rect 24 25 58 59
rect 242 25 276 59
<< poly >>
rect 123 160 173 176
rect 123 126 131 160
rect 165 126 173 160
rect 123 110 173 126
rect 133 84 163 110
rect 133 -26 163 0
<< polycont >>
rect 131 126 165 160
<< locali >>
rect 115 160 181 176
rect 115 126 131 160
rect 165 126 181 160
rect 115 110 181 126
rect 8 59 74 75
rect 8 25 24 59
rect 58 25 74 59
rect 8 9 74 25
rect 226 59 292 75
rect 226 25 242 59
rect 276 25 292 59
rect 226 9 292 25
<< metal1 >>
rect 400 0 600 100
<< labels >>
rlabel locali 8 9 74 75 0 SOURCE
port 1 nsew
rlabel locali 226 9 292 75 0 DRAIN
port 2 nsew
rlabel locali 115 110 181 176 0 GATE
port 3 nsew
rlabel metal1 400 0 600 100 0 SPARE
port 4 nsew
<< properties >>
string generator tests/cases/extract/padx_nfet.tcl
<< end >>
