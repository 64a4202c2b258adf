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
rect 1483 68 1533 152
rect 1715 68 1765 152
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
rect 1430 127 1483 152
rect 1430 93 1438 127
rect 1472 93 1483 127
rect 1430 68 1483 93
rect 1533 127 1586 152
rect 1533 93 1544 127
rect 1578 93 1586 127
rect 1533 68 1586 93
rect 1662 127 1715 152
rect 1662 93 1670 127
rect 1704 93 1715 127
rect 1662 68 1715 93
rect 1765 127 1818 152
rect 1765 93 1776 127
rect 1810 93 1818 127
rect 1765 68 1818 93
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
rect 1438 93 1472 127
rect 1544 93 1578 127
rect 1670 93 1704 127
rect 1776 93 1810 127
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
rect 1416 234 1533 244
rect 1416 200 1432 234
rect 1466 200 1533 234
rect 1416 190 1533 200
rect 1648 234 1765 244
rect 1648 200 1664 234
rect 1698 200 1765 234
rect 1648 190 1765 200
rect 91 152 141 190
rect 323 152 373 190
rect 555 152 605 190
rect 787 152 837 190
rect 1019 152 1069 190
rect 1251 152 1301 190
rect 1483 152 1533 190
rect 1715 152 1765 190
rect 91 42 141 68
rect 323 42 373 68
rect 555 42 605 68
rect 787 42 837 68
rect 1019 42 1069 68
rect 1251 42 1301 68
rect 1483 42 1533 68
rect 1715 42 1765 68
<< polycont >>
rect 40 200 74 234
rect 272 200 306 234
rect 504 200 538 234
rect 736 200 770 234
rect 968 200 1002 234
rect 1200 200 1234 234
rect 1432 200 1466 234
rect 1664 200 1698 234
<< locali >>
rect 40 234 306 250
rect 74 200 272 234
rect 40 184 306 200
rect 504 234 770 250
rect 538 200 736 234
rect 504 184 770 200
rect 968 234 1002 250
rect 968 184 1002 200
rect 1200 234 1234 250
rect 1200 184 1234 200
rect 1312 234 1466 250
rect 1312 200 1432 234
rect 1312 184 1466 200
rect 1544 234 1698 250
rect 1544 200 1664 234
rect 1544 184 1698 200
rect 46 127 80 143
rect 46 77 80 93
rect 152 127 186 143
rect 278 127 312 143
rect 186 93 278 127
rect 152 77 186 93
rect 278 77 312 93
rect 384 127 418 143
rect 384 77 418 93
rect 510 127 544 143
rect 510 77 544 93
rect 616 127 650 143
rect 742 127 776 143
rect 650 93 742 127
rect 616 77 650 93
rect 742 77 776 93
rect 848 127 882 143
rect 848 77 882 93
rect 974 127 1008 143
rect 974 77 1008 93
rect 1080 127 1114 143
rect 1080 77 1114 93
rect 1206 127 1240 143
rect 1206 77 1240 93
rect 1312 127 1346 184
rect 1312 77 1346 93
rect 1438 127 1472 143
rect 1438 77 1472 93
rect 1544 127 1578 184
rect 1544 77 1578 93
rect 1670 127 1704 143
rect 1670 77 1704 93
rect 1776 127 1810 143
rect 1776 77 1810 93
<< viali >>
rect 40 200 74 234
rect 504 200 538 234
rect 968 200 1002 234
rect 1200 200 1234 234
rect 46 93 80 127
rect 384 93 418 127
rect 510 93 544 127
rect 848 93 882 127
rect 974 93 1008 127
rect 1080 93 1114 127
rect 1206 93 1240 127
rect 1312 93 1346 127
rect 1438 93 1472 127
rect 1544 93 1578 127
rect 1670 93 1704 127
rect 1776 93 1810 127
<< metal1 >>
rect 948 448 1816 500
rect 1168 368 1584 420
rect 19 288 83 340
rect 369 288 375 340
rect 427 288 433 340
rect 483 288 547 340
rect 833 288 839 340
rect 891 288 897 340
rect 1074 288 1352 340
rect 28 254 74 288
rect 28 234 118 254
rect 28 200 40 234
rect 74 200 118 234
rect 28 180 118 200
rect 40 127 86 139
rect 40 93 46 127
rect 80 93 86 127
rect 40 52 86 93
rect 378 127 424 288
rect 492 254 538 288
rect 492 234 582 254
rect 492 200 504 234
rect 538 200 582 234
rect 492 180 582 200
rect 378 93 384 127
rect 418 93 424 127
rect 378 81 424 93
rect 504 127 550 139
rect 504 93 510 127
rect 544 93 550 127
rect 504 52 550 93
rect 842 127 888 288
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
rect 1074 127 1120 288
rect 1188 243 1278 254
rect 1188 234 1207 243
rect 1188 200 1200 234
rect 1188 191 1207 200
rect 1259 191 1278 243
rect 1188 180 1278 191
rect 1074 93 1080 127
rect 1114 93 1120 127
rect 1074 81 1120 93
rect 1200 127 1246 139
rect 1200 93 1206 127
rect 1240 93 1246 127
rect 1200 52 1246 93
rect 1306 127 1352 288
rect 1306 93 1312 127
rect 1346 93 1352 127
rect 1306 81 1352 93
rect 1432 127 1478 139
rect 1432 93 1438 127
rect 1472 93 1478 127
rect 1432 52 1478 93
rect 1538 127 1584 368
rect 1538 93 1544 127
rect 1578 93 1584 127
rect 1538 81 1584 93
rect 1664 127 1710 139
rect 1664 93 1670 127
rect 1704 93 1710 127
rect 1664 52 1710 93
rect 1770 127 1816 448
rect 1770 93 1776 127
rect 1810 93 1816 127
rect 1770 81 1816 93
rect 0 0 1856 52
<< via1 >>
rect 375 288 427 340
rect 839 288 891 340
rect 975 234 1027 243
rect 975 200 1002 234
rect 1002 200 1027 234
rect 975 191 1027 200
rect 1207 234 1259 243
rect 1207 200 1234 234
rect 1234 200 1259 234
rect 1207 191 1259 200
<< metal2 >>
rect 375 340 427 346
rect 375 282 427 288
rect 839 340 891 346
rect 839 282 891 288
rect 387 88 415 282
rect 851 152 879 282
rect 975 243 1027 249
rect 975 185 1027 191
rect 1207 243 1259 249
rect 1207 185 1259 191
rect 987 152 1015 185
rect 851 124 1015 152
rect 1219 88 1247 185
rect 387 60 1247 88
<< labels >>
rlabel metal1 0 0 1856 52 0 VSS
port 1 nsew
rlabel metal1 19 288 83 340 0 P1
port 2 nsew
rlabel metal1 483 288 547 340 0 P2
port 3 nsew
rlabel via1 378 288 424 340 0 TA
port 4 nsew
rlabel via1 842 288 888 340 0 TB
port 5 nsew
rlabel metal1 1074 288 1120 340 0 RUN
port 6 nsew
rlabel metal1 1168 368 1232 420 0 STOP
port 7 nsew
rlabel metal1 948 448 1012 500 0 SINK
port 8 nsew
<< properties >>
string FIXED_BBOX 0 0 1856 560
string generator leaves/detector_n.tcl
<< end >>
