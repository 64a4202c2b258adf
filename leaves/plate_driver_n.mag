magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 91 68 141 152
<< ndiff >>
rect 38 127 91 152
rect 38 93 46 127
rect 80 93 91 127
rect 38 68 91 93
rect 141 127 194 152
rect 141 93 152 127
rect 186 93 194 127
rect 141 68 194 93
<< ndiffc >>
rect 46 93 80 127
rect 152 93 186 127
<< poly >>
rect 24 234 141 244
rect 24 200 40 234
rect 74 200 141 234
rect 24 190 141 200
rect 91 152 141 190
rect 91 42 141 68
<< polycont >>
rect 40 200 74 234
<< locali >>
rect 40 234 74 250
rect 40 184 74 200
rect 46 127 80 143
rect 46 77 80 93
rect 152 127 186 143
rect 152 77 186 93
<< viali >>
rect 40 200 74 234
rect 46 93 80 127
rect 152 93 186 127
<< metal1 >>
rect 28 234 118 254
rect 28 200 40 234
rect 74 200 118 234
rect 28 180 118 200
rect 40 127 86 139
rect 40 93 46 127
rect 80 93 86 127
rect 40 52 86 93
rect 146 127 192 340
rect 146 93 152 127
rect 186 93 192 127
rect 146 81 192 93
rect 0 0 464 52
<< labels >>
rlabel metal1 0 0 464 52 0 VSS
port 1 nsew
rlabel metal1 28 180 118 254 0 IN
port 2 nsew
rlabel metal1 146 288 192 340 0 OUT
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 464 360
string generator leaves/plate_driver_n.tcl
<< end >>
