magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 1724 2172
<< pmos >>
rect 80 688 280 1088
rect 1198 688 1398 1088
rect 787 68 837 152
rect 1019 68 1069 152
rect 1483 68 1533 152
<< pmoslvt >>
rect 530 688 614 1888
rect 864 688 948 1888
<< pdiff >>
rect 530 1936 614 1948
rect 530 1902 550 1936
rect 594 1902 614 1936
rect 530 1888 614 1902
rect 864 1936 948 1948
rect 864 1902 884 1936
rect 928 1902 948 1936
rect 864 1888 948 1902
rect 80 1136 280 1148
rect 80 1102 100 1136
rect 260 1102 280 1136
rect 80 1088 280 1102
rect 1198 1136 1398 1148
rect 1198 1102 1218 1136
rect 1378 1102 1398 1136
rect 1198 1088 1398 1102
rect 80 674 280 688
rect 80 640 100 674
rect 260 640 280 674
rect 80 628 280 640
rect 530 674 614 688
rect 530 640 550 674
rect 594 640 614 674
rect 530 628 614 640
rect 864 674 948 688
rect 864 640 884 674
rect 928 640 948 674
rect 864 628 948 640
rect 1198 674 1398 688
rect 1198 640 1218 674
rect 1378 640 1398 674
rect 1198 628 1398 640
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
rect 1430 127 1483 152
rect 1430 93 1438 127
rect 1472 93 1483 127
rect 1430 68 1483 93
rect 1533 127 1586 152
rect 1533 93 1544 127
rect 1578 93 1586 127
rect 1533 68 1586 93
<< pdiffc >>
rect 550 1902 594 1936
rect 884 1902 928 1936
rect 100 1102 260 1136
rect 1218 1102 1378 1136
rect 100 640 260 674
rect 550 640 594 674
rect 884 640 928 674
rect 1218 640 1378 674
rect 742 93 776 127
rect 848 93 882 127
rect 974 93 1008 127
rect 1080 93 1114 127
rect 1438 93 1472 127
rect 1544 93 1578 127
<< poly >>
rect 54 688 80 1088
rect 280 1068 380 1088
rect 280 708 330 1068
rect 364 708 380 1068
rect 280 688 380 708
rect 504 688 530 1888
rect 614 1868 714 1888
rect 614 708 664 1868
rect 698 708 714 1868
rect 614 688 714 708
rect 838 688 864 1888
rect 948 1868 1048 1888
rect 948 708 998 1868
rect 1032 708 1048 1868
rect 948 688 1048 708
rect 1172 688 1198 1088
rect 1398 1068 1498 1088
rect 1398 708 1448 1068
rect 1482 708 1498 1068
rect 1398 688 1498 708
rect 720 234 837 244
rect 720 200 736 234
rect 770 200 837 234
rect 720 190 837 200
rect 952 234 1069 244
rect 952 200 968 234
rect 1002 200 1069 234
rect 952 190 1069 200
rect 1416 234 1533 244
rect 1416 200 1432 234
rect 1466 200 1533 234
rect 1416 190 1533 200
rect 787 152 837 190
rect 1019 152 1069 190
rect 1483 152 1533 190
rect 787 42 837 68
rect 1019 42 1069 68
rect 1483 42 1533 68
<< polycont >>
rect 330 708 364 1068
rect 664 708 698 1868
rect 998 708 1032 1868
rect 1448 708 1482 1068
rect 736 200 770 234
rect 968 200 1002 234
rect 1432 200 1466 234
<< locali >>
rect 534 1902 550 1936
rect 594 1902 610 1936
rect 868 1902 884 1936
rect 928 1902 944 1936
rect 664 1868 698 1884
rect 84 1102 100 1136
rect 260 1102 276 1136
rect 330 1068 364 1084
rect 330 692 364 708
rect 664 692 698 708
rect 998 1868 1032 1884
rect 1202 1102 1218 1136
rect 1378 1102 1394 1136
rect 998 692 1032 708
rect 1448 1068 1482 1084
rect 1448 692 1482 708
rect 84 640 100 674
rect 260 640 276 674
rect 534 640 550 674
rect 594 640 610 674
rect 868 640 884 674
rect 928 640 944 674
rect 1202 640 1218 674
rect 1378 640 1394 674
rect 736 234 770 250
rect 736 184 770 200
rect 968 234 1002 250
rect 968 184 1002 200
rect 1432 234 1466 250
rect 1432 184 1466 200
rect 742 127 776 143
rect 742 77 776 93
rect 848 127 882 143
rect 974 127 1008 143
rect 882 93 974 127
rect 848 77 882 93
rect 974 77 1008 93
rect 1080 127 1114 143
rect 1080 77 1114 93
rect 1438 127 1472 143
rect 1438 77 1472 93
rect 1544 127 1578 143
rect 1544 77 1578 93
<< viali >>
rect 550 1902 594 1936
rect 884 1902 928 1936
rect 100 1102 260 1136
rect 330 708 364 1068
rect 664 708 698 1868
rect 998 708 1032 1868
rect 1218 1102 1378 1136
rect 1448 708 1482 1068
rect 100 640 260 674
rect 550 640 594 674
rect 884 640 928 674
rect 1218 640 1378 674
rect 736 200 770 234
rect 968 200 1002 234
rect 1432 200 1466 234
rect 742 93 776 127
rect 1080 93 1114 127
rect 1438 93 1472 127
rect 1544 93 1578 127
<< metal1 >>
rect 324 1988 606 1992
rect 872 1988 1488 1992
rect 324 1936 375 1988
rect 427 1936 606 1988
rect 833 1936 839 1988
rect 891 1936 1488 1988
rect 324 1932 550 1936
rect 0 1136 272 1142
rect 0 1102 100 1136
rect 260 1102 272 1136
rect 0 1096 272 1102
rect 0 612 46 1096
rect 324 1068 370 1932
rect 538 1902 550 1932
rect 594 1902 606 1936
rect 538 1896 606 1902
rect 872 1902 884 1936
rect 928 1932 1488 1936
rect 928 1902 940 1932
rect 872 1896 940 1902
rect 324 708 330 1068
rect 364 708 370 1068
rect 324 696 370 708
rect 658 1868 704 1880
rect 658 708 664 1868
rect 698 708 704 1868
rect 88 674 272 680
rect 88 640 100 674
rect 260 640 272 674
rect 88 612 272 640
rect 538 674 606 680
rect 538 640 550 674
rect 594 640 606 674
rect 538 612 606 640
rect 658 612 704 708
rect 992 1868 1038 1880
rect 992 708 998 1868
rect 1032 708 1038 1868
rect 872 674 940 680
rect 872 640 884 674
rect 928 640 940 674
rect 872 612 940 640
rect 992 612 1038 708
rect 1118 1136 1390 1142
rect 1118 1102 1218 1136
rect 1378 1102 1390 1136
rect 1118 1096 1390 1102
rect 1118 612 1164 1096
rect 1442 1068 1488 1932
rect 1442 708 1448 1068
rect 1482 708 1488 1068
rect 1442 696 1488 708
rect 1206 674 1390 680
rect 1206 640 1218 674
rect 1378 640 1390 674
rect 1206 612 1390 640
rect 0 560 1724 612
rect 1168 448 1584 500
rect 1074 368 1466 420
rect 369 288 375 340
rect 427 288 433 340
rect 833 288 839 340
rect 891 288 897 340
rect 378 254 424 288
rect 842 254 888 288
rect 378 234 814 254
rect 378 200 736 234
rect 770 200 814 234
rect 378 180 814 200
rect 842 234 1046 254
rect 842 200 968 234
rect 1002 200 1046 234
rect 842 180 1046 200
rect 736 127 782 139
rect 736 93 742 127
rect 776 93 782 127
rect 736 52 782 93
rect 1074 127 1120 368
rect 1420 254 1466 368
rect 1420 234 1510 254
rect 1420 200 1432 234
rect 1466 200 1510 234
rect 1420 180 1510 200
rect 1074 93 1080 127
rect 1114 93 1120 127
rect 1074 81 1120 93
rect 1432 127 1478 139
rect 1432 93 1438 127
rect 1472 93 1478 127
rect 1432 52 1478 93
rect 1538 127 1584 448
rect 1538 93 1544 127
rect 1578 93 1584 127
rect 1538 81 1584 93
rect 1658 52 1704 560
rect 0 0 1724 52
<< via1 >>
rect 375 1936 427 1988
rect 839 1936 891 1988
rect 375 288 427 340
rect 839 288 891 340
<< metal2 >>
rect 387 1994 415 2080
rect 851 1994 879 2080
rect 375 1988 427 1994
rect 375 1930 427 1936
rect 839 1988 891 1994
rect 839 1930 891 1936
rect 387 346 415 1930
rect 851 346 879 1930
rect 375 340 427 346
rect 375 282 427 288
rect 839 340 891 346
rect 839 282 891 288
<< labels >>
rlabel metal1 0 0 1724 52 0 VBB
port 1 nsew
rlabel via1 378 288 424 340 0 TA
port 2 nsew
rlabel via1 842 288 888 340 0 TB
port 3 nsew
rlabel metal1 1074 288 1120 340 0 RUN
port 4 nsew
rlabel metal1 1168 448 1232 500 0 STOP
port 5 nsew
<< properties >>
string FIXED_BBOX 0 0 1724 2172
string generator leaves/detector_p.tcl
<< end >>
