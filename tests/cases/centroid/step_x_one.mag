magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 70 70 170 130
rect 310 70 410 130
rect 550 70 650 130
rect 790 70 890 130
rect 1032 70 1132 130
rect 1270 70 1370 130
<< ndiff >>
rect 70 182 170 200
rect 70 148 122 182
rect 156 148 170 182
rect 70 130 170 148
rect 310 182 410 200
rect 310 148 362 182
rect 396 148 410 182
rect 310 130 410 148
rect 550 182 650 200
rect 550 148 602 182
rect 636 148 650 182
rect 550 130 650 148
rect 790 182 890 200
rect 790 148 842 182
rect 876 148 890 182
rect 790 130 890 148
rect 1032 182 1132 200
rect 1032 148 1084 182
rect 1118 148 1132 182
rect 1032 130 1132 148
rect 1270 182 1370 200
rect 1270 148 1322 182
rect 1356 148 1370 182
rect 1270 130 1370 148
rect 70 52 170 70
rect 70 18 84 52
rect 118 18 170 52
rect 70 0 170 18
rect 310 52 410 70
rect 310 18 324 52
rect 358 18 410 52
rect 310 0 410 18
rect 550 52 650 70
rect 550 18 564 52
rect 598 18 650 52
rect 550 0 650 18
rect 790 52 890 70
rect 790 18 804 52
rect 838 18 890 52
rect 790 0 890 18
rect 1032 52 1132 70
rect 1032 18 1046 52
rect 1080 18 1132 52
rect 1032 0 1132 18
rect 1270 52 1370 70
rect 1270 18 1284 52
rect 1318 18 1370 52
rect 1270 0 1370 18
<< ndiffc >>
rect 122 148 156 182
rect 362 148 396 182
rect 602 148 636 182
rect 842 148 876 182
rect 1084 148 1118 182
rect 1322 148 1356 182
rect 84 18 118 52
rect 324 18 358 52
rect 564 18 598 52
rect 804 18 838 52
rect 1046 18 1080 52
rect 1284 18 1318 52
<< poly >>
rect 10 117 70 130
rect 10 83 20 117
rect 54 83 70 117
rect 10 70 70 83
rect 170 70 230 130
rect 250 117 310 130
rect 250 83 260 117
rect 294 83 310 117
rect 250 70 310 83
rect 410 70 470 130
rect 490 117 550 130
rect 490 83 500 117
rect 534 83 550 117
rect 490 70 550 83
rect 650 70 710 130
rect 730 117 790 130
rect 730 83 740 117
rect 774 83 790 117
rect 730 70 790 83
rect 890 70 950 130
rect 972 117 1032 130
rect 972 83 982 117
rect 1016 83 1032 117
rect 972 70 1032 83
rect 1132 70 1192 130
rect 1210 117 1270 130
rect 1210 83 1220 117
rect 1254 83 1270 117
rect 1210 70 1270 83
rect 1370 70 1430 130
<< polycont >>
rect 20 83 54 117
rect 260 83 294 117
rect 500 83 534 117
rect 740 83 774 117
rect 982 83 1016 117
rect 1220 83 1254 117
<< locali >>
rect 14 204 60 210
rect 14 170 20 204
rect 54 170 60 204
rect 254 204 300 210
rect 14 117 60 170
rect 116 182 162 188
rect 116 148 122 182
rect 156 148 162 182
rect 116 142 162 148
rect 254 170 260 204
rect 294 170 300 204
rect 494 204 540 210
rect 14 83 20 117
rect 54 83 60 117
rect 14 76 60 83
rect 254 117 300 170
rect 356 182 402 188
rect 356 148 362 182
rect 396 148 402 182
rect 356 142 402 148
rect 494 170 500 204
rect 534 170 540 204
rect 734 204 780 210
rect 254 83 260 117
rect 294 83 300 117
rect 254 76 300 83
rect 494 117 540 170
rect 596 182 642 188
rect 596 148 602 182
rect 636 148 642 182
rect 596 142 642 148
rect 734 170 740 204
rect 774 170 780 204
rect 976 204 1022 210
rect 494 83 500 117
rect 534 83 540 117
rect 494 76 540 83
rect 734 117 780 170
rect 836 182 882 188
rect 836 148 842 182
rect 876 148 882 182
rect 836 142 882 148
rect 976 170 982 204
rect 1016 170 1022 204
rect 1214 204 1260 210
rect 734 83 740 117
rect 774 83 780 117
rect 734 76 780 83
rect 976 117 1022 170
rect 1078 182 1124 188
rect 1078 148 1084 182
rect 1118 148 1124 182
rect 1078 142 1124 148
rect 1214 170 1220 204
rect 1254 170 1260 204
rect 976 83 982 117
rect 1016 83 1022 117
rect 976 76 1022 83
rect 1214 117 1260 170
rect 1316 182 1362 188
rect 1316 148 1322 182
rect 1356 148 1362 182
rect 1316 142 1362 148
rect 1214 83 1220 117
rect 1254 83 1260 117
rect 1214 76 1260 83
<< viali >>
rect 20 170 54 204
rect 122 148 156 182
rect 260 170 294 204
rect 362 148 396 182
rect 500 170 534 204
rect 602 148 636 182
rect 740 170 774 204
rect 842 148 876 182
rect 982 170 1016 204
rect 1084 148 1118 182
rect 1220 170 1254 204
rect 1322 148 1356 182
rect 84 18 118 52
rect 324 18 358 52
rect 564 18 598 52
rect 804 18 838 52
rect 1046 18 1080 52
rect 1284 18 1318 52
<< metal1 >>
rect -80 316 -34 620
rect 14 316 60 620
rect 116 316 162 620
rect 254 436 300 620
rect 356 436 402 620
rect 494 436 540 620
rect 596 556 642 620
rect -80 -20 -34 264
rect 14 204 60 264
rect 14 170 20 204
rect 54 170 60 204
rect 14 164 60 170
rect 116 182 162 264
rect 116 148 122 182
rect 156 148 162 182
rect 254 204 300 384
rect 254 170 260 204
rect 294 170 300 204
rect 254 164 300 170
rect 356 182 402 384
rect 116 142 162 148
rect 356 148 362 182
rect 396 148 402 182
rect 494 204 540 384
rect 494 170 500 204
rect 534 170 540 204
rect 494 164 540 170
rect 596 182 642 504
rect 734 436 780 620
rect 836 556 882 620
rect 356 142 402 148
rect 596 148 602 182
rect 636 148 642 182
rect 734 204 780 384
rect 734 170 740 204
rect 774 170 780 204
rect 734 164 780 170
rect 836 182 882 504
rect 976 436 1022 620
rect 1078 436 1124 620
rect 596 142 642 148
rect 836 148 842 182
rect 876 148 882 182
rect 976 204 1022 384
rect 976 170 982 204
rect 1016 170 1022 204
rect 976 164 1022 170
rect 1078 182 1124 384
rect 1214 316 1260 620
rect 1316 316 1362 620
rect 836 142 882 148
rect 1078 148 1084 182
rect 1118 148 1124 182
rect 1214 204 1260 264
rect 1214 170 1220 204
rect 1254 170 1260 204
rect 1214 164 1260 170
rect 1316 182 1362 264
rect 1078 142 1124 148
rect 1316 148 1322 182
rect 1356 148 1362 182
rect 1316 142 1362 148
rect 78 52 124 58
rect 78 18 84 52
rect 118 18 124 52
rect 78 -20 124 18
rect 318 52 364 58
rect 318 18 324 52
rect 358 18 364 52
rect 318 -20 364 18
rect 558 52 604 58
rect 558 18 564 52
rect 598 18 604 52
rect 558 -20 604 18
rect 798 52 844 58
rect 798 18 804 52
rect 838 18 844 52
rect 798 -20 844 18
rect 1040 52 1086 58
rect 1040 18 1046 52
rect 1080 18 1086 52
rect 1040 -20 1086 18
rect 1278 52 1324 58
rect 1278 18 1284 52
rect 1318 18 1324 52
rect 1278 -20 1324 18
rect -100 -80 1440 -20
<< via1 >>
rect 593 504 645 556
rect 251 384 303 436
rect 353 384 405 436
rect 491 384 543 436
rect -83 264 -31 316
rect 11 264 63 316
rect 113 264 165 316
rect 833 504 885 556
rect 731 384 783 436
rect 973 384 1025 436
rect 1075 384 1127 436
rect 1211 264 1263 316
rect 1313 264 1365 316
<< metal2 >>
rect -100 556 1460 560
rect -100 504 593 556
rect 645 504 833 556
rect 885 504 1460 556
rect -100 500 1460 504
rect -100 436 1460 440
rect -100 384 251 436
rect 303 384 353 436
rect 405 384 491 436
rect 543 384 731 436
rect 783 384 973 436
rect 1025 384 1075 436
rect 1127 384 1460 436
rect -100 380 1460 384
rect -100 316 1460 320
rect -100 264 -83 316
rect -31 264 11 316
rect 63 264 113 316
rect 165 264 1211 316
rect 1263 264 1313 316
rect 1365 264 1460 316
rect -100 260 1460 264
<< labels >>
rlabel metal1 -100 -80 0 -20 0 VSS
port 1 nsew
rlabel metal2 -100 380 0 440 0 IN
port 2 nsew
rlabel metal2 -100 500 0 560 0 OUT
port 3 nsew
<< properties >>
string FIXED_BBOX -240 -160 2920 1280
string generator tests/cases/centroid/draw.tcl
<< end >>
