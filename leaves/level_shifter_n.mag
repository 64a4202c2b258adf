magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 323 68 373 152
rect 787 68 837 152
rect 1019 68 1069 152
<< ndiff >>
rect 270 127 323 152
rect 270 93 278 127
rect 312 93 323 127
rect 270 68 323 93
rect 373 127 426 152
rect 373 93 384 127
rect 418 93 426 127
rect 373 68 426 93
rect 734 127 787 152
rect 734 93 742 127
rect 776 93 787 127
rect 734 68 787 93
rect 837 127 890 152
rect 837 93 848 127
rect 882 93 890 127
rect 837 68 890 93
rect 966 127 1019 152
rect 966 93 974 127
rect 1008 93 1019 127
rect 966 68 1019 93
rect 1069 127 1122 152
rect 1069 93 1080 127
rect 1114 93 1122 127
rect 1069 68 1122 93
<< ndiffc >>
rect 278 93 312 127
rect 384 93 418 127
rect 742 93 776 127
rect 848 93 882 127
rect 974 93 1008 127
rect 1080 93 1114 127
<< poly >>
rect 256 234 373 244
rect 256 200 272 234
rect 306 200 373 234
rect 256 190 373 200
rect 720 234 837 244
rect 720 200 736 234
rect 770 200 837 234
rect 720 190 837 200
rect 952 234 1069 244
rect 952 200 968 234
rect 1002 200 1069 234
rect 952 190 1069 200
rect 323 152 373 190
rect 787 152 837 190
rect 1019 152 1069 190
rect 323 42 373 68
rect 787 42 837 68
rect 1019 42 1069 68
<< polycont >>
rect 272 200 306 234
rect 736 200 770 234
rect 968 200 1002 234
<< locali >>
rect 384 290 1002 324
rect 272 234 306 250
rect 272 184 306 200
rect 278 127 312 143
rect 278 77 312 93
rect 384 127 418 290
rect 736 234 770 250
rect 736 184 770 200
rect 968 234 1002 290
rect 968 184 1002 200
rect 384 77 418 93
rect 742 127 776 143
rect 742 77 776 93
rect 848 127 882 143
rect 848 77 882 93
rect 974 127 1008 143
rect 974 77 1008 93
rect 1080 127 1114 143
rect 1080 77 1114 93
<< viali >>
rect 272 200 306 234
rect 278 93 312 127
rect 736 200 770 234
rect 384 93 418 127
rect 742 93 776 127
rect 848 93 882 127
rect 974 93 1008 127
rect 1080 93 1114 127
<< metal1 >>
rect 260 234 350 254
rect 260 200 272 234
rect 306 200 350 234
rect 260 180 350 200
rect 272 127 318 139
rect 272 93 278 127
rect 312 93 318 127
rect 272 52 318 93
rect 378 127 424 340
rect 724 234 814 254
rect 724 200 736 234
rect 770 200 814 234
rect 724 180 814 200
rect 378 93 384 127
rect 418 93 424 127
rect 378 81 424 93
rect 736 127 782 139
rect 736 93 742 127
rect 776 93 782 127
rect 736 52 782 93
rect 842 127 888 340
rect 842 93 848 127
rect 882 93 888 127
rect 842 81 888 93
rect 968 127 1014 139
rect 968 93 974 127
rect 1008 93 1014 127
rect 968 52 1014 93
rect 1074 127 1120 340
rect 1074 93 1080 127
rect 1114 93 1120 127
rect 1074 81 1120 93
rect 0 0 1160 52
<< labels >>
rlabel metal1 0 0 1160 52 0 VSS
port 1 nsew
rlabel metal1 260 180 350 254 0 IN
port 2 nsew
rlabel metal1 378 288 424 340 0 XB
port 3 nsew
rlabel metal1 724 180 814 254 0 INB
port 4 nsew
rlabel metal1 842 288 888 340 0 X
port 5 nsew
rlabel metal1 1074 288 1120 340 0 OUT
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 1160 360
string generator leaves/level_shifter_n.tcl
<< end >>
