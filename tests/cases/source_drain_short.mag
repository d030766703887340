magic
tech sky130A
magscale 1 2
timestamp 1798123861
<< scnmos >>
rect 100 100 130 184
<< ndiff >>
rect 51 100 100 184
rect 130 100 180 184
<< poly >>
rect 100 74 130 100
rect 100 184 130 210
<< properties >>
string FIXED_BBOX 0 0 240 300
<< end >>
