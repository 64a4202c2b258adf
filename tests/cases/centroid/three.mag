magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 90 0 150 120
rect 330 0 390 120
rect 570 0 630 120
rect 810 0 870 120
rect 1050 0 1110 120
rect 1290 0 1350 120
rect 1530 0 1590 120
<< ndiff >>
rect 20 76 90 120
rect 20 42 38 76
rect 72 42 90 76
rect 20 0 90 42
rect 150 76 220 120
rect 150 42 168 76
rect 202 42 220 76
rect 150 0 220 42
rect 260 76 330 120
rect 260 42 278 76
rect 312 42 330 76
rect 260 0 330 42
rect 390 76 460 120
rect 390 42 408 76
rect 442 42 460 76
rect 390 0 460 42
rect 500 76 570 120
rect 500 42 518 76
rect 552 42 570 76
rect 500 0 570 42
rect 630 76 700 120
rect 630 42 648 76
rect 682 42 700 76
rect 630 0 700 42
rect 740 76 810 120
rect 740 42 758 76
rect 792 42 810 76
rect 740 0 810 42
rect 870 76 940 120
rect 870 42 888 76
rect 922 42 940 76
rect 870 0 940 42
rect 980 76 1050 120
rect 980 42 998 76
rect 1032 42 1050 76
rect 980 0 1050 42
rect 1110 76 1180 120
rect 1110 42 1128 76
rect 1162 42 1180 76
rect 1110 0 1180 42
rect 1220 76 1290 120
rect 1220 42 1238 76
rect 1272 42 1290 76
rect 1220 0 1290 42
rect 1350 76 1420 120
rect 1350 42 1368 76
rect 1402 42 1420 76
rect 1350 0 1420 42
rect 1460 76 1530 120
rect 1460 42 1478 76
rect 1512 42 1530 76
rect 1460 0 1530 42
rect 1590 76 1660 120
rect 1590 42 1608 76
rect 1642 42 1660 76
rect 1590 0 1660 42
<< ndiffc >>
rect 38 42 72 76
rect 168 42 202 76
rect 278 42 312 76
rect 408 42 442 76
rect 518 42 552 76
rect 648 42 682 76
rect 758 42 792 76
rect 888 42 922 76
rect 998 42 1032 76
rect 1128 42 1162 76
rect 1238 42 1272 76
rect 1368 42 1402 76
rect 1478 42 1512 76
rect 1608 42 1642 76
<< poly >>
rect 90 204 150 220
rect 90 170 103 204
rect 137 170 150 204
rect 90 120 150 170
rect 330 204 390 220
rect 330 170 343 204
rect 377 170 390 204
rect 330 120 390 170
rect 570 204 630 220
rect 570 170 583 204
rect 617 170 630 204
rect 570 120 630 170
rect 810 204 870 220
rect 810 170 823 204
rect 857 170 870 204
rect 810 120 870 170
rect 1050 204 1110 220
rect 1050 170 1063 204
rect 1097 170 1110 204
rect 1050 120 1110 170
rect 1290 204 1350 220
rect 1290 170 1303 204
rect 1337 170 1350 204
rect 1290 120 1350 170
rect 1530 204 1590 220
rect 1530 170 1543 204
rect 1577 170 1590 204
rect 1530 120 1590 170
rect 90 -30 150 0
rect 330 -30 390 0
rect 570 -30 630 0
rect 810 -30 870 0
rect 1050 -30 1110 0
rect 1290 -30 1350 0
rect 1530 -30 1590 0
<< polycont >>
rect 103 170 137 204
rect 343 170 377 204
rect 583 170 617 204
rect 823 170 857 204
rect 1063 170 1097 204
rect 1303 170 1337 204
rect 1543 170 1577 204
<< locali >>
rect 97 204 143 210
rect 97 170 103 204
rect 137 170 143 204
rect 97 164 143 170
rect 337 204 383 210
rect 337 170 343 204
rect 377 170 383 204
rect 337 164 383 170
rect 577 204 623 210
rect 577 170 583 204
rect 617 170 623 204
rect 577 164 623 170
rect 817 204 863 210
rect 817 170 823 204
rect 857 170 863 204
rect 817 164 863 170
rect 1057 204 1103 210
rect 1057 170 1063 204
rect 1097 170 1103 204
rect 1057 164 1103 170
rect 1297 204 1343 210
rect 1297 170 1303 204
rect 1337 170 1343 204
rect 1297 164 1343 170
rect 1537 204 1583 210
rect 1537 170 1543 204
rect 1577 170 1583 204
rect 1537 164 1583 170
rect 32 76 78 82
rect 32 42 38 76
rect 72 42 78 76
rect 32 36 78 42
rect 162 76 208 82
rect 402 76 448 82
rect 642 76 688 82
rect 882 76 928 82
rect 1122 76 1168 82
rect 1362 76 1408 82
rect 162 42 168 76
rect 202 42 208 76
rect 402 42 408 76
rect 442 42 448 76
rect 642 42 648 76
rect 682 42 688 76
rect 882 42 888 76
rect 922 42 928 76
rect 1122 42 1128 76
rect 1162 42 1168 76
rect 1362 42 1368 76
rect 1402 42 1408 76
rect 162 36 208 42
rect 402 36 448 42
rect 642 36 688 42
rect 882 36 928 42
rect 1122 36 1168 42
rect 1362 36 1408 42
rect 1472 76 1518 82
rect 1472 42 1478 76
rect 1512 42 1518 76
rect 1472 36 1518 42
rect 1602 76 1648 82
rect 1602 42 1608 76
rect 1642 42 1648 76
rect 1602 36 1648 42
<< viali >>
rect 103 170 137 204
rect 343 170 377 204
rect 583 170 617 204
rect 823 170 857 204
rect 1063 170 1097 204
rect 1303 170 1337 204
rect 1543 170 1577 204
rect 38 42 72 76
rect 168 42 202 76
rect 278 42 312 76
rect 408 42 442 76
rect 518 42 552 76
rect 648 42 682 76
rect 758 42 792 76
rect 888 42 922 76
rect 998 42 1032 76
rect 1128 42 1162 76
rect 1238 42 1272 76
rect 1368 42 1402 76
rect 1478 42 1512 76
rect 1608 42 1642 76
<< metal1 >>
rect 32 316 78 1100
rect 97 316 143 1100
rect 162 316 208 1100
rect 272 316 318 1100
rect 337 436 383 1100
rect 402 676 448 1100
rect 32 76 78 264
rect 97 204 143 264
rect 97 170 103 204
rect 137 170 143 204
rect 97 164 143 170
rect 32 42 38 76
rect 72 42 78 76
rect 32 36 78 42
rect 162 76 208 264
rect 162 42 168 76
rect 202 42 208 76
rect 162 36 208 42
rect 272 76 318 264
rect 337 204 383 384
rect 337 170 343 204
rect 377 170 383 204
rect 337 164 383 170
rect 272 42 278 76
rect 312 42 318 76
rect 272 36 318 42
rect 402 76 448 624
rect 512 316 558 1100
rect 577 556 623 1100
rect 642 796 688 1100
rect 402 42 408 76
rect 442 42 448 76
rect 402 36 448 42
rect 512 76 558 264
rect 577 204 623 504
rect 577 170 583 204
rect 617 170 623 204
rect 577 164 623 170
rect 512 42 518 76
rect 552 42 558 76
rect 512 36 558 42
rect 642 76 688 744
rect 752 316 798 1100
rect 817 916 863 1100
rect 882 1036 928 1100
rect 642 42 648 76
rect 682 42 688 76
rect 642 36 688 42
rect 752 76 798 264
rect 817 204 863 864
rect 817 170 823 204
rect 857 170 863 204
rect 817 164 863 170
rect 752 42 758 76
rect 792 42 798 76
rect 752 36 798 42
rect 882 76 928 984
rect 992 316 1038 1100
rect 1057 556 1103 1100
rect 1122 796 1168 1100
rect 882 42 888 76
rect 922 42 928 76
rect 882 36 928 42
rect 992 76 1038 264
rect 1057 204 1103 504
rect 1057 170 1063 204
rect 1097 170 1103 204
rect 1057 164 1103 170
rect 992 42 998 76
rect 1032 42 1038 76
rect 992 36 1038 42
rect 1122 76 1168 744
rect 1232 316 1278 1100
rect 1297 436 1343 1100
rect 1362 676 1408 1100
rect 1122 42 1128 76
rect 1162 42 1168 76
rect 1122 36 1168 42
rect 1232 76 1278 264
rect 1297 204 1343 384
rect 1297 170 1303 204
rect 1337 170 1343 204
rect 1297 164 1343 170
rect 1232 42 1238 76
rect 1272 42 1278 76
rect 1232 36 1278 42
rect 1362 76 1408 624
rect 1472 316 1518 1100
rect 1537 316 1583 1100
rect 1602 316 1648 1100
rect 1700 796 1746 810
rect 1700 730 1746 744
rect 1362 42 1368 76
rect 1402 42 1408 76
rect 1362 36 1408 42
rect 1472 76 1518 264
rect 1537 204 1583 264
rect 1537 170 1543 204
rect 1577 170 1583 204
rect 1537 164 1583 170
rect 1472 42 1478 76
rect 1512 42 1518 76
rect 1472 36 1518 42
rect 1602 76 1648 264
rect 1602 42 1608 76
rect 1642 42 1648 76
rect 1602 36 1648 42
<< via1 >>
rect 399 624 451 676
rect 334 384 386 436
rect 29 264 81 316
rect 94 264 146 316
rect 159 264 211 316
rect 269 264 321 316
rect 639 744 691 796
rect 574 504 626 556
rect 509 264 561 316
rect 879 984 931 1036
rect 814 864 866 916
rect 749 264 801 316
rect 1119 744 1171 796
rect 1054 504 1106 556
rect 989 264 1041 316
rect 1359 624 1411 676
rect 1294 384 1346 436
rect 1229 264 1281 316
rect 1697 744 1749 796
rect 1469 264 1521 316
rect 1534 264 1586 316
rect 1599 264 1651 316
<< metal2 >>
rect 0 1036 1780 1040
rect 0 984 879 1036
rect 931 984 1780 1036
rect 0 980 1780 984
rect 0 916 1780 920
rect 0 864 814 916
rect 866 864 1780 916
rect 0 860 1780 864
rect 0 796 1780 800
rect 0 744 639 796
rect 691 744 1119 796
rect 1171 744 1697 796
rect 1749 744 1780 796
rect 0 740 1780 744
rect 0 676 1780 680
rect 0 624 399 676
rect 451 624 1359 676
rect 1411 624 1780 676
rect 0 620 1780 624
rect 0 556 1780 560
rect 0 504 574 556
rect 626 504 1054 556
rect 1106 504 1780 556
rect 0 500 1780 504
rect 0 436 1780 440
rect 0 384 334 436
rect 386 384 1294 436
rect 1346 384 1780 436
rect 0 380 1780 384
rect 0 316 1780 320
rect 0 264 29 316
rect 81 264 94 316
rect 146 264 159 316
rect 211 264 269 316
rect 321 264 509 316
rect 561 264 749 316
rect 801 264 989 316
rect 1041 264 1229 316
rect 1281 264 1469 316
rect 1521 264 1534 316
rect 1586 264 1599 316
rect 1651 264 1780 316
rect 0 260 1780 264
<< labels >>
flabel metal2 1680 260 1780 320 0 FreeSans 160 0 0 0 S
port 1 nsew
flabel metal2 1680 380 1780 440 0 FreeSans 160 0 0 0 G1
port 2 nsew
flabel metal2 1680 500 1780 560 0 FreeSans 160 0 0 0 G2
port 3 nsew
flabel metal2 1680 620 1780 680 0 FreeSans 160 0 0 0 D1
port 4 nsew
rlabel via1 1720 760 1720 760 0 D2
port 5 nsew
flabel metal2 1680 860 1780 920 0 FreeSans 160 0 0 0 G3
port 6 nsew
flabel metal2 1680 980 1780 1040 0 FreeSans 160 0 0 0 D3
port 7 nsew
<< properties >>
string FIXED_BBOX 0 -60 3560 2240
string generator tests/cases/centroid/draw.tcl
<< end >>
