magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 91 68 141 152
rect 323 68 373 152
rect 555 68 605 152
rect 787 68 837 152
rect 1019 68 1069 152
rect 1251 68 1301 152
<< ndiff >>
rect 38 127 91 152
rect 38 93 46 127
rect 80 93 91 127
rect 38 68 91 93
rect 141 127 194 152
rect 141 93 152 127
rect 186 93 194 127
rect 141 68 194 93
rect 270 127 323 152
rect 270 93 278 127
rect 312 93 323 127
rect 270 68 323 93
rect 373 127 426 152
rect 373 93 384 127
rect 418 93 426 127
rect 373 68 426 93
rect 502 127 555 152
rect 502 93 510 127
rect 544 93 555 127
rect 502 68 555 93
rect 605 127 658 152
rect 605 93 616 127
rect 650 93 658 127
rect 605 68 658 93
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
rect 1198 127 1251 152
rect 1198 93 1206 127
rect 1240 93 1251 127
rect 1198 68 1251 93
rect 1301 127 1354 152
rect 1301 93 1312 127
rect 1346 93 1354 127
rect 1301 68 1354 93
<< ndiffc >>
rect 46 93 80 127
rect 152 93 186 127
rect 278 93 312 127
rect 384 93 418 127
rect 510 93 544 127
rect 616 93 650 127
rect 742 93 776 127
rect 848 93 882 127
rect 974 93 1008 127
rect 1080 93 1114 127
rect 1206 93 1240 127
rect 1312 93 1346 127
<< poly >>
rect 24 234 141 244
rect 24 200 40 234
rect 74 200 141 234
rect 24 190 141 200
rect 256 234 373 244
rect 256 200 272 234
rect 306 200 373 234
rect 256 190 373 200
rect 488 234 605 244
rect 488 200 504 234
rect 538 200 605 234
rect 488 190 605 200
rect 720 234 837 244
rect 720 200 736 234
rect 770 200 837 234
rect 720 190 837 200
rect 952 234 1069 244
rect 952 200 968 234
rect 1002 200 1069 234
rect 952 190 1069 200
rect 1184 234 1301 244
rect 1184 200 1200 234
rect 1234 200 1301 234
rect 1184 190 1301 200
rect 91 152 141 190
rect 323 152 373 190
rect 555 152 605 190
rect 787 152 837 190
rect 1019 152 1069 190
rect 1251 152 1301 190
rect 91 42 141 68
rect 323 42 373 68
rect 555 42 605 68
rect 787 42 837 68
rect 1019 42 1069 68
rect 1251 42 1301 68
<< polycont >>
rect 40 200 74 234
rect 272 200 306 234
rect 504 200 538 234
rect 736 200 770 234
rect 968 200 1002 234
rect 1200 200 1234 234
<< locali >>
rect 504 290 882 324
rect 40 234 74 250
rect 40 184 74 200
rect 152 234 306 250
rect 152 200 272 234
rect 152 184 306 200
rect 504 234 538 290
rect 504 184 538 200
rect 736 234 770 250
rect 736 184 770 200
rect 46 127 80 143
rect 46 77 80 93
rect 152 127 186 184
rect 152 77 186 93
rect 278 127 312 143
rect 278 77 312 93
rect 384 127 418 143
rect 384 77 418 93
rect 510 127 544 143
rect 510 77 544 93
rect 616 127 650 143
rect 616 77 650 93
rect 742 127 776 143
rect 742 77 776 93
rect 848 127 882 290
rect 968 234 1002 250
rect 968 184 1002 200
rect 1080 234 1234 250
rect 1080 200 1200 234
rect 1080 184 1234 200
rect 848 77 882 93
rect 974 127 1008 143
rect 974 77 1008 93
rect 1080 127 1114 184
rect 1080 77 1114 93
rect 1206 127 1240 143
rect 1206 77 1240 93
rect 1312 127 1346 143
rect 1312 77 1346 93
<< viali >>
rect 40 200 74 234
rect 736 200 770 234
rect 46 93 80 127
rect 152 93 186 127
rect 278 93 312 127
rect 384 93 418 127
rect 510 93 544 127
rect 616 93 650 127
rect 742 93 776 127
rect 968 200 1002 234
rect 848 93 882 127
rect 974 93 1008 127
rect 1080 93 1114 127
rect 1206 93 1240 127
rect 1312 93 1346 127
<< metal1 >>
rect 940 368 1352 420
rect 19 288 83 340
rect 28 254 74 288
rect 28 234 118 254
rect 28 200 40 234
rect 74 200 118 234
rect 28 180 118 200
rect 40 127 86 139
rect 40 93 46 127
rect 80 93 86 127
rect 40 52 86 93
rect 146 127 192 340
rect 378 288 607 340
rect 659 288 665 340
rect 715 288 779 340
rect 146 93 152 127
rect 186 93 192 127
rect 146 81 192 93
rect 272 127 318 139
rect 272 93 278 127
rect 312 93 318 127
rect 272 52 318 93
rect 378 127 424 288
rect 378 93 384 127
rect 418 93 424 127
rect 378 81 424 93
rect 504 127 550 139
rect 504 93 510 127
rect 544 93 550 127
rect 504 52 550 93
rect 610 127 656 288
rect 724 254 770 288
rect 724 234 814 254
rect 724 200 736 234
rect 770 200 814 234
rect 724 180 814 200
rect 610 93 616 127
rect 650 93 656 127
rect 610 81 656 93
rect 736 127 782 139
rect 736 93 742 127
rect 776 93 782 127
rect 736 52 782 93
rect 842 127 888 340
rect 956 243 1046 254
rect 956 234 975 243
rect 956 200 968 234
rect 956 191 975 200
rect 1027 191 1046 243
rect 956 180 1046 191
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
rect 1200 127 1246 139
rect 1200 93 1206 127
rect 1240 93 1246 127
rect 1200 52 1246 93
rect 1306 127 1352 368
rect 1306 93 1312 127
rect 1346 93 1352 127
rect 1306 81 1352 93
rect 0 0 1392 52
<< via1 >>
rect 607 288 659 340
rect 975 234 1027 243
rect 975 200 1002 234
rect 1002 200 1027 234
rect 975 191 1027 200
<< metal2 >>
rect 607 340 659 346
rect 607 282 659 288
rect 619 88 647 282
rect 975 243 1027 249
rect 975 185 1027 191
rect 987 88 1015 185
rect 619 60 1015 88
<< labels >>
rlabel metal1 0 0 1392 52 0 VSS
port 1 nsew
rlabel metal1 19 288 83 340 0 P1
port 2 nsew
rlabel metal1 715 288 779 340 0 P2
port 3 nsew
rlabel metal1 146 288 192 340 0 TA
port 4 nsew
rlabel via1 610 288 656 340 0 RUN
port 5 nsew
rlabel metal1 842 288 888 340 0 TB
port 6 nsew
rlabel metal1 1074 288 1120 340 0 STOP
port 7 nsew
rlabel metal1 940 368 1004 420 0 SINK
port 8 nsew
<< properties >>
string FIXED_BBOX 0 0 1392 470
string generator leaves/detector_n.tcl
<< end >>
