magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -120 -40 1460 360
<< pmoslvt >>
rect 70 190 170 250
rect 310 190 410 250
rect 550 190 650 250
rect 790 190 890 250
rect 1030 190 1130 250
rect 1270 190 1370 250
rect 70 70 170 130
rect 310 70 410 130
rect 550 70 650 130
rect 790 70 890 130
rect 1030 70 1130 130
rect 1270 70 1370 130
<< pdiff >>
rect 70 302 170 320
rect 70 268 122 302
rect 156 268 170 302
rect 70 250 170 268
rect 310 302 410 320
rect 310 268 362 302
rect 396 268 410 302
rect 310 250 410 268
rect 550 302 650 320
rect 550 268 602 302
rect 636 268 650 302
rect 550 250 650 268
rect 790 302 890 320
rect 790 268 842 302
rect 876 268 890 302
rect 790 250 890 268
rect 1030 302 1130 320
rect 1030 268 1082 302
rect 1116 268 1130 302
rect 1030 250 1130 268
rect 1270 302 1370 320
rect 1270 268 1322 302
rect 1356 268 1370 302
rect 1270 250 1370 268
rect 70 130 170 190
rect 310 130 410 190
rect 550 130 650 190
rect 790 130 890 190
rect 1030 130 1130 190
rect 1270 130 1370 190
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
rect 1030 52 1130 70
rect 1030 18 1044 52
rect 1078 18 1130 52
rect 1030 0 1130 18
rect 1270 52 1370 70
rect 1270 18 1284 52
rect 1318 18 1370 52
rect 1270 0 1370 18
<< pdiffc >>
rect 122 268 156 302
rect 362 268 396 302
rect 602 268 636 302
rect 842 268 876 302
rect 1082 268 1116 302
rect 1322 268 1356 302
rect 84 18 118 52
rect 324 18 358 52
rect 564 18 598 52
rect 804 18 838 52
rect 1044 18 1078 52
rect 1284 18 1318 52
<< poly >>
rect 10 237 70 250
rect 10 203 20 237
rect 54 203 70 237
rect 10 190 70 203
rect 170 190 230 250
rect 250 237 310 250
rect 250 203 260 237
rect 294 203 310 237
rect 250 190 310 203
rect 410 190 470 250
rect 490 237 550 250
rect 490 203 500 237
rect 534 203 550 237
rect 490 190 550 203
rect 650 190 710 250
rect 730 237 790 250
rect 730 203 740 237
rect 774 203 790 237
rect 730 190 790 203
rect 890 190 950 250
rect 970 237 1030 250
rect 970 203 980 237
rect 1014 203 1030 237
rect 970 190 1030 203
rect 1130 190 1190 250
rect 1210 237 1270 250
rect 1210 203 1220 237
rect 1254 203 1270 237
rect 1210 190 1270 203
rect 1370 190 1430 250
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
rect 970 117 1030 130
rect 970 83 980 117
rect 1014 83 1030 117
rect 970 70 1030 83
rect 1130 70 1190 130
rect 1210 117 1270 130
rect 1210 83 1220 117
rect 1254 83 1270 117
rect 1210 70 1270 83
rect 1370 70 1430 130
<< polycont >>
rect 20 203 54 237
rect 260 203 294 237
rect 500 203 534 237
rect 740 203 774 237
rect 980 203 1014 237
rect 1220 203 1254 237
rect 20 83 54 117
rect 260 83 294 117
rect 500 83 534 117
rect 740 83 774 117
rect 980 83 1014 117
rect 1220 83 1254 117
<< locali >>
rect 14 324 60 330
rect 14 290 20 324
rect 54 290 60 324
rect 254 324 300 330
rect 14 237 60 290
rect 116 302 162 308
rect 116 268 122 302
rect 156 268 162 302
rect 116 262 162 268
rect 254 290 260 324
rect 294 290 300 324
rect 494 324 540 330
rect 14 203 20 237
rect 54 203 60 237
rect 14 117 60 203
rect 14 83 20 117
rect 54 83 60 117
rect 14 76 60 83
rect 254 237 300 290
rect 356 302 402 308
rect 356 268 362 302
rect 396 268 402 302
rect 356 262 402 268
rect 494 290 500 324
rect 534 290 540 324
rect 734 324 780 330
rect 254 203 260 237
rect 294 203 300 237
rect 254 117 300 203
rect 254 83 260 117
rect 294 83 300 117
rect 254 76 300 83
rect 494 237 540 290
rect 596 302 642 308
rect 596 268 602 302
rect 636 268 642 302
rect 596 262 642 268
rect 734 290 740 324
rect 774 290 780 324
rect 974 324 1020 330
rect 494 203 500 237
rect 534 203 540 237
rect 494 117 540 203
rect 494 83 500 117
rect 534 83 540 117
rect 494 76 540 83
rect 734 237 780 290
rect 836 302 882 308
rect 836 268 842 302
rect 876 268 882 302
rect 836 262 882 268
rect 974 290 980 324
rect 1014 290 1020 324
rect 1214 324 1260 330
rect 734 203 740 237
rect 774 203 780 237
rect 734 117 780 203
rect 734 83 740 117
rect 774 83 780 117
rect 734 76 780 83
rect 974 237 1020 290
rect 1076 302 1122 308
rect 1076 268 1082 302
rect 1116 268 1122 302
rect 1076 262 1122 268
rect 1214 290 1220 324
rect 1254 290 1260 324
rect 974 203 980 237
rect 1014 203 1020 237
rect 974 117 1020 203
rect 974 83 980 117
rect 1014 83 1020 117
rect 974 76 1020 83
rect 1214 237 1260 290
rect 1316 302 1362 308
rect 1316 268 1322 302
rect 1356 268 1362 302
rect 1316 262 1362 268
rect 1214 203 1220 237
rect 1254 203 1260 237
rect 1214 117 1260 203
rect 1214 83 1220 117
rect 1254 83 1260 117
rect 1214 76 1260 83
<< viali >>
rect 20 290 54 324
rect 122 268 156 302
rect 260 290 294 324
rect 362 268 396 302
rect 500 290 534 324
rect 602 268 636 302
rect 740 290 774 324
rect 842 268 876 302
rect 980 290 1014 324
rect 1082 268 1116 302
rect 1220 290 1254 324
rect 1322 268 1356 302
rect 84 18 118 52
rect 324 18 358 52
rect 564 18 598 52
rect 804 18 838 52
rect 1044 18 1078 52
rect 1284 18 1318 52
<< metal1 >>
rect -80 436 -34 740
rect 14 436 60 740
rect 116 436 162 740
rect 254 556 300 740
rect 356 556 402 740
rect 494 556 540 740
rect 596 676 642 740
rect -80 -20 -34 384
rect 14 324 60 384
rect 14 290 20 324
rect 54 290 60 324
rect 14 284 60 290
rect 116 302 162 384
rect 116 268 122 302
rect 156 268 162 302
rect 254 324 300 504
rect 254 290 260 324
rect 294 290 300 324
rect 254 284 300 290
rect 356 302 402 504
rect 116 262 162 268
rect 356 268 362 302
rect 396 268 402 302
rect 494 324 540 504
rect 494 290 500 324
rect 534 290 540 324
rect 494 284 540 290
rect 596 302 642 624
rect 734 556 780 740
rect 836 676 882 740
rect 356 262 402 268
rect 596 268 602 302
rect 636 268 642 302
rect 734 324 780 504
rect 734 290 740 324
rect 774 290 780 324
rect 734 284 780 290
rect 836 302 882 624
rect 974 556 1020 740
rect 1076 556 1122 740
rect 596 262 642 268
rect 836 268 842 302
rect 876 268 882 302
rect 974 324 1020 504
rect 974 290 980 324
rect 1014 290 1020 324
rect 974 284 1020 290
rect 1076 302 1122 504
rect 1214 436 1260 740
rect 1316 436 1362 740
rect 836 262 882 268
rect 1076 268 1082 302
rect 1116 268 1122 302
rect 1214 324 1260 384
rect 1214 290 1220 324
rect 1254 290 1260 324
rect 1214 284 1260 290
rect 1316 302 1362 384
rect 1076 262 1122 268
rect 1316 268 1322 302
rect 1356 268 1362 302
rect 1316 262 1362 268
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
rect 1038 52 1084 58
rect 1038 18 1044 52
rect 1078 18 1084 52
rect 1038 -20 1084 18
rect 1278 52 1324 58
rect 1278 18 1284 52
rect 1318 18 1324 52
rect 1278 -20 1324 18
rect -100 -80 1440 -20
<< via1 >>
rect 593 624 645 676
rect 251 504 303 556
rect 353 504 405 556
rect 491 504 543 556
rect -83 384 -31 436
rect 11 384 63 436
rect 113 384 165 436
rect 833 624 885 676
rect 731 504 783 556
rect 971 504 1023 556
rect 1073 504 1125 556
rect 1211 384 1263 436
rect 1313 384 1365 436
<< metal2 >>
rect -100 676 1460 680
rect -100 624 593 676
rect 645 624 833 676
rect 885 624 1460 676
rect -100 620 1460 624
rect -100 556 1460 560
rect -100 504 251 556
rect 303 504 353 556
rect 405 504 491 556
rect 543 504 731 556
rect 783 504 971 556
rect 1023 504 1073 556
rect 1125 504 1460 556
rect -100 500 1460 504
rect -100 436 1460 440
rect -100 384 -83 436
rect -31 384 11 436
rect 63 384 113 436
rect 165 384 1211 436
rect 1263 384 1313 436
rect 1365 384 1460 436
rect -100 380 1460 384
<< labels >>
rlabel metal1 -100 -80 0 -20 0 VDD
port 1 nsew
rlabel metal2 -100 500 0 560 0 IN
port 2 nsew
rlabel metal2 -100 620 0 680 0 OUT
port 3 nsew
<< properties >>
string FIXED_BBOX -240 -160 2920 1520
string generator tests/cases/centroid/draw.tcl
<< end >>
