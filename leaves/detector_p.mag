magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 1588 1760
<< pmos >>
rect 80 588 280 988
rect 1198 588 1398 988
rect 323 68 373 152
rect 555 68 605 152
rect 1019 68 1069 152
<< pmoslvt >>
rect 530 588 614 1388
rect 864 588 948 1388
<< pdiff >>
rect 530 1436 614 1448
rect 530 1402 550 1436
rect 594 1402 614 1436
rect 530 1388 614 1402
rect 864 1436 948 1448
rect 864 1402 884 1436
rect 928 1402 948 1436
rect 864 1388 948 1402
rect 80 1036 280 1048
rect 80 1002 100 1036
rect 260 1002 280 1036
rect 80 988 280 1002
rect 1198 1036 1398 1048
rect 1198 1002 1218 1036
rect 1378 1002 1398 1036
rect 1198 988 1398 1002
rect 80 574 280 588
rect 80 540 100 574
rect 260 540 280 574
rect 80 528 280 540
rect 530 574 614 588
rect 530 540 550 574
rect 594 540 614 574
rect 530 528 614 540
rect 864 574 948 588
rect 864 540 884 574
rect 928 540 948 574
rect 864 528 948 540
rect 1198 574 1398 588
rect 1198 540 1218 574
rect 1378 540 1398 574
rect 1198 528 1398 540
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
rect 966 127 1019 152
rect 966 93 974 127
rect 1008 93 1019 127
rect 966 68 1019 93
rect 1069 127 1122 152
rect 1069 93 1080 127
rect 1114 93 1122 127
rect 1069 68 1122 93
<< pdiffc >>
rect 550 1402 594 1436
rect 884 1402 928 1436
rect 100 1002 260 1036
rect 1218 1002 1378 1036
rect 100 540 260 574
rect 550 540 594 574
rect 884 540 928 574
rect 1218 540 1378 574
rect 278 93 312 127
rect 384 93 418 127
rect 510 93 544 127
rect 616 93 650 127
rect 974 93 1008 127
rect 1080 93 1114 127
<< poly >>
rect 54 588 80 988
rect 280 968 380 988
rect 280 608 330 968
rect 364 608 380 968
rect 280 588 380 608
rect 504 588 530 1388
rect 614 1368 714 1388
rect 614 608 664 1368
rect 698 608 714 1368
rect 614 588 714 608
rect 838 588 864 1388
rect 948 1368 1048 1388
rect 948 608 998 1368
rect 1032 608 1048 1368
rect 948 588 1048 608
rect 1172 588 1198 988
rect 1398 968 1498 988
rect 1398 608 1448 968
rect 1482 608 1498 968
rect 1398 588 1498 608
rect 256 234 373 244
rect 256 200 272 234
rect 306 200 373 234
rect 256 190 373 200
rect 488 234 605 244
rect 488 200 504 234
rect 538 200 605 234
rect 488 190 605 200
rect 952 234 1069 244
rect 952 200 968 234
rect 1002 200 1069 234
rect 952 190 1069 200
rect 323 152 373 190
rect 555 152 605 190
rect 1019 152 1069 190
rect 323 42 373 68
rect 555 42 605 68
rect 1019 42 1069 68
<< polycont >>
rect 330 608 364 968
rect 664 608 698 1368
rect 998 608 1032 1368
rect 1448 608 1482 968
rect 272 200 306 234
rect 504 200 538 234
rect 968 200 1002 234
<< locali >>
rect 534 1402 550 1436
rect 594 1402 610 1436
rect 868 1402 884 1436
rect 928 1402 944 1436
rect 664 1368 698 1384
rect 84 1002 100 1036
rect 260 1002 276 1036
rect 330 968 364 984
rect 330 592 364 608
rect 664 592 698 608
rect 998 1368 1032 1384
rect 1202 1002 1218 1036
rect 1378 1002 1394 1036
rect 998 592 1032 608
rect 1448 968 1482 984
rect 1448 592 1482 608
rect 84 540 100 574
rect 260 540 276 574
rect 534 540 550 574
rect 594 540 610 574
rect 868 540 884 574
rect 928 540 944 574
rect 1202 540 1218 574
rect 1378 540 1394 574
rect 272 234 306 250
rect 272 184 306 200
rect 504 234 538 250
rect 504 184 538 200
rect 968 234 1002 250
rect 968 184 1002 200
rect 278 127 312 143
rect 278 77 312 93
rect 384 127 418 143
rect 510 127 544 143
rect 418 93 510 127
rect 384 77 418 93
rect 510 77 544 93
rect 616 127 650 143
rect 616 77 650 93
rect 974 127 1008 143
rect 974 77 1008 93
rect 1080 127 1114 143
rect 1080 77 1114 93
<< viali >>
rect 550 1402 594 1436
rect 884 1402 928 1436
rect 100 1002 260 1036
rect 330 608 364 968
rect 664 608 698 1368
rect 998 608 1032 1368
rect 1218 1002 1378 1036
rect 1448 608 1482 968
rect 100 540 260 574
rect 550 540 594 574
rect 884 540 928 574
rect 1218 540 1378 574
rect 272 200 306 234
rect 504 200 538 234
rect 968 200 1002 234
rect 278 93 312 127
rect 616 93 650 127
rect 974 93 1008 127
rect 1080 93 1114 127
<< metal1 >>
rect 324 1488 606 1492
rect 872 1488 1488 1492
rect 315 1436 321 1488
rect 373 1436 606 1488
rect 833 1436 839 1488
rect 891 1436 1488 1488
rect 324 1432 550 1436
rect 0 1036 272 1042
rect 0 1002 100 1036
rect 260 1002 272 1036
rect 0 996 272 1002
rect 0 512 46 996
rect 324 968 370 1432
rect 538 1402 550 1432
rect 594 1402 606 1436
rect 538 1396 606 1402
rect 872 1402 884 1436
rect 928 1432 1488 1436
rect 928 1402 940 1432
rect 872 1396 940 1402
rect 324 608 330 968
rect 364 608 370 968
rect 324 596 370 608
rect 658 1368 704 1380
rect 658 608 664 1368
rect 698 608 704 1368
rect 88 574 272 580
rect 88 540 100 574
rect 260 540 272 574
rect 88 512 272 540
rect 538 574 606 580
rect 538 540 550 574
rect 594 540 606 574
rect 538 512 606 540
rect 658 512 704 608
rect 992 1368 1038 1380
rect 992 608 998 1368
rect 1032 608 1038 1368
rect 872 574 940 580
rect 872 540 884 574
rect 928 540 940 574
rect 872 512 940 540
rect 992 512 1038 608
rect 1118 1036 1390 1042
rect 1118 1002 1218 1036
rect 1378 1002 1390 1036
rect 1118 996 1390 1002
rect 1118 512 1164 996
rect 1442 968 1488 1432
rect 1442 608 1448 968
rect 1482 608 1488 968
rect 1442 596 1488 608
rect 1206 574 1390 580
rect 1206 540 1218 574
rect 1378 540 1390 574
rect 1206 512 1390 540
rect 0 460 1588 512
rect 610 368 1002 420
rect 137 288 143 340
rect 195 288 201 340
rect 146 254 192 288
rect 146 234 350 254
rect 146 200 272 234
rect 306 200 350 234
rect 146 180 350 200
rect 492 243 582 254
rect 492 234 511 243
rect 492 200 504 234
rect 492 191 511 200
rect 563 191 582 243
rect 492 180 582 191
rect 272 127 318 139
rect 272 93 278 127
rect 312 93 318 127
rect 272 52 318 93
rect 610 127 656 368
rect 833 288 839 340
rect 891 288 897 340
rect 956 254 1002 368
rect 956 234 1046 254
rect 956 200 968 234
rect 1002 200 1046 234
rect 956 180 1046 200
rect 610 93 616 127
rect 650 93 656 127
rect 610 81 656 93
rect 968 127 1014 139
rect 968 93 974 127
rect 1008 93 1014 127
rect 968 52 1014 93
rect 1074 127 1120 340
rect 1074 93 1080 127
rect 1114 93 1120 127
rect 1074 81 1120 93
rect 1522 52 1568 460
rect 0 0 1588 52
<< via1 >>
rect 321 1436 373 1488
rect 839 1436 891 1488
rect 143 288 195 340
rect 511 234 563 243
rect 511 200 538 234
rect 538 200 563 234
rect 511 191 563 200
rect 839 288 891 340
<< metal2 >>
rect 155 1660 361 1688
rect 155 346 183 1660
rect 333 1494 361 1660
rect 523 1560 879 1588
rect 321 1488 373 1494
rect 321 1430 373 1436
rect 143 340 195 346
rect 143 282 195 288
rect 523 249 551 1560
rect 851 1494 879 1560
rect 839 1488 891 1494
rect 839 1430 891 1436
rect 851 346 879 1430
rect 839 340 891 346
rect 839 282 891 288
rect 511 243 563 249
rect 511 185 563 191
<< labels >>
rlabel via1 146 288 192 340 0 TA
port 1 nsew
rlabel metal1 0 0 1588 52 0 VBB
port 2 nsew
rlabel via1 842 288 888 340 0 TB
port 3 nsew
rlabel metal1 610 288 656 340 0 RUN
port 4 nsew
rlabel metal1 1074 288 1120 340 0 STOP
port 5 nsew
<< properties >>
string FIXED_BBOX 0 0 1588 1760
string generator leaves/detector_p.tcl
<< end >>
