magic
tech sky130A
magscale 1 2
timestamp 1797801124
<< nwell >>
rect -38 332 230 704
<< locali >>
rect 0 649 192 683
rect 0 -17 192 17
<< metal1 >>
rect 0 617 192 715
rect 0 -49 192 49
<< labels >>
flabel metal1 s 0 -49 192 49 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 s 0 617 192 715 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 666
string MASKHINTS_HVTP 0 332 192 703
string MASKHINTS_NSDM 0 -38 191 332
string MASKHINTS_PSDM 0 332 192 704
string MASKHINTS_STDCELL 0 0 192 666
<< end >>
