magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 140 320 540 1120
rect 760 320 1160 1120
rect 1380 320 1780 1120
rect 2000 320 2400 1120
rect 2620 320 3020 1120
rect 3240 320 3640 1120
rect 3860 320 4260 1120
rect 4480 320 4880 1120
rect 5100 320 5500 1120
rect 5720 320 6120 1120
<< ndiff >>
rect 80 1108 140 1120
rect 80 332 92 1108
rect 126 332 140 1108
rect 80 320 140 332
rect 540 1108 600 1120
rect 540 332 554 1108
rect 588 332 600 1108
rect 540 320 600 332
rect 700 1108 760 1120
rect 700 332 712 1108
rect 746 332 760 1108
rect 700 320 760 332
rect 1160 1108 1220 1120
rect 1160 332 1174 1108
rect 1208 332 1220 1108
rect 1160 320 1220 332
rect 1320 1108 1380 1120
rect 1320 332 1332 1108
rect 1366 332 1380 1108
rect 1320 320 1380 332
rect 1780 1108 1840 1120
rect 1780 332 1794 1108
rect 1828 332 1840 1108
rect 1780 320 1840 332
rect 1940 1108 2000 1120
rect 1940 332 1952 1108
rect 1986 332 2000 1108
rect 1940 320 2000 332
rect 2400 1108 2460 1120
rect 2400 332 2414 1108
rect 2448 332 2460 1108
rect 2400 320 2460 332
rect 2560 1108 2620 1120
rect 2560 332 2572 1108
rect 2606 332 2620 1108
rect 2560 320 2620 332
rect 3020 1108 3080 1120
rect 3020 332 3034 1108
rect 3068 332 3080 1108
rect 3020 320 3080 332
rect 3180 1108 3240 1120
rect 3180 332 3192 1108
rect 3226 332 3240 1108
rect 3180 320 3240 332
rect 3640 1108 3700 1120
rect 3640 332 3654 1108
rect 3688 332 3700 1108
rect 3640 320 3700 332
rect 3800 1108 3860 1120
rect 3800 332 3812 1108
rect 3846 332 3860 1108
rect 3800 320 3860 332
rect 4260 1108 4320 1120
rect 4260 332 4274 1108
rect 4308 332 4320 1108
rect 4260 320 4320 332
rect 4420 1108 4480 1120
rect 4420 332 4432 1108
rect 4466 332 4480 1108
rect 4420 320 4480 332
rect 4880 1108 4940 1120
rect 4880 332 4894 1108
rect 4928 332 4940 1108
rect 4880 320 4940 332
rect 5040 1108 5100 1120
rect 5040 332 5052 1108
rect 5086 332 5100 1108
rect 5040 320 5100 332
rect 5500 1108 5560 1120
rect 5500 332 5514 1108
rect 5548 332 5560 1108
rect 5500 320 5560 332
rect 5660 1108 5720 1120
rect 5660 332 5672 1108
rect 5706 332 5720 1108
rect 5660 320 5720 332
rect 6120 1108 6180 1120
rect 6120 332 6134 1108
rect 6168 332 6180 1108
rect 6120 320 6180 332
<< ndiffc >>
rect 92 332 126 1108
rect 554 332 588 1108
rect 712 332 746 1108
rect 1174 332 1208 1108
rect 1332 332 1366 1108
rect 1794 332 1828 1108
rect 1952 332 1986 1108
rect 2414 332 2448 1108
rect 2572 332 2606 1108
rect 3034 332 3068 1108
rect 3192 332 3226 1108
rect 3654 332 3688 1108
rect 3812 332 3846 1108
rect 4274 332 4308 1108
rect 4432 332 4466 1108
rect 4894 332 4928 1108
rect 5052 332 5086 1108
rect 5514 332 5548 1108
rect 5672 332 5706 1108
rect 6134 332 6168 1108
<< poly >>
rect 140 1204 540 1220
rect 140 1170 220 1204
rect 460 1170 540 1204
rect 140 1120 540 1170
rect 760 1204 1160 1220
rect 760 1170 840 1204
rect 1080 1170 1160 1204
rect 760 1120 1160 1170
rect 1380 1204 1780 1220
rect 1380 1170 1460 1204
rect 1700 1170 1780 1204
rect 1380 1120 1780 1170
rect 2000 1204 2400 1220
rect 2000 1170 2080 1204
rect 2320 1170 2400 1204
rect 2000 1120 2400 1170
rect 2620 1204 3020 1220
rect 2620 1170 2700 1204
rect 2940 1170 3020 1204
rect 2620 1120 3020 1170
rect 3240 1204 3640 1220
rect 3240 1170 3320 1204
rect 3560 1170 3640 1204
rect 3240 1120 3640 1170
rect 3860 1204 4260 1220
rect 3860 1170 3940 1204
rect 4180 1170 4260 1204
rect 3860 1120 4260 1170
rect 4480 1204 4880 1220
rect 4480 1170 4560 1204
rect 4800 1170 4880 1204
rect 4480 1120 4880 1170
rect 5100 1204 5500 1220
rect 5100 1170 5180 1204
rect 5420 1170 5500 1204
rect 5100 1120 5500 1170
rect 5720 1204 6120 1220
rect 5720 1170 5800 1204
rect 6040 1170 6120 1204
rect 5720 1120 6120 1170
rect 140 294 540 320
rect 760 294 1160 320
rect 1380 294 1780 320
rect 2000 294 2400 320
rect 2620 294 3020 320
rect 3240 294 3640 320
rect 3860 294 4260 320
rect 4480 294 4880 320
rect 5100 294 5500 320
rect 5720 294 6120 320
<< polycont >>
rect 220 1170 460 1204
rect 840 1170 1080 1204
rect 1460 1170 1700 1204
rect 2080 1170 2320 1204
rect 2700 1170 2940 1204
rect 3320 1170 3560 1204
rect 3940 1170 4180 1204
rect 4560 1170 4800 1204
rect 5180 1170 5420 1204
rect 5800 1170 6040 1204
<< locali >>
rect 204 1170 220 1204
rect 460 1170 476 1204
rect 824 1170 840 1204
rect 1080 1170 1096 1204
rect 1444 1170 1460 1204
rect 1700 1170 1716 1204
rect 2064 1170 2080 1204
rect 2320 1170 2336 1204
rect 2684 1170 2700 1204
rect 2940 1170 2956 1204
rect 3304 1170 3320 1204
rect 3560 1170 3576 1204
rect 3924 1170 3940 1204
rect 4180 1170 4196 1204
rect 4544 1170 4560 1204
rect 4800 1170 4816 1204
rect 5164 1170 5180 1204
rect 5420 1170 5436 1204
rect 5784 1170 5800 1204
rect 6040 1170 6056 1204
rect 92 1108 126 1124
rect 92 316 126 332
rect 554 1108 588 1124
rect 554 316 588 332
rect 712 1108 746 1124
rect 712 316 746 332
rect 1174 1108 1208 1124
rect 1174 316 1208 332
rect 1332 1108 1366 1124
rect 1332 316 1366 332
rect 1794 1108 1828 1124
rect 1794 316 1828 332
rect 1952 1108 1986 1124
rect 1952 316 1986 332
rect 2414 1108 2448 1124
rect 2414 316 2448 332
rect 2572 1108 2606 1124
rect 2572 316 2606 332
rect 3034 1108 3068 1124
rect 3034 316 3068 332
rect 3192 1108 3226 1124
rect 3192 316 3226 332
rect 3654 1108 3688 1124
rect 3654 316 3688 332
rect 3812 1108 3846 1124
rect 3812 316 3846 332
rect 4274 1108 4308 1124
rect 4274 316 4308 332
rect 4432 1108 4466 1124
rect 4432 316 4466 332
rect 4894 1108 4928 1124
rect 4894 316 4928 332
rect 5052 1108 5086 1124
rect 5052 316 5086 332
rect 5514 1108 5548 1124
rect 5514 316 5548 332
rect 5672 1108 5706 1124
rect 5672 316 5706 332
rect 6134 1108 6168 1124
rect 6134 316 6168 332
<< viali >>
rect 220 1170 460 1204
rect 840 1170 1080 1204
rect 1460 1170 1700 1204
rect 2080 1170 2320 1204
rect 2700 1170 2940 1204
rect 3320 1170 3560 1204
rect 3940 1170 4180 1204
rect 4560 1170 4800 1204
rect 5180 1170 5420 1204
rect 5800 1170 6040 1204
rect 92 332 126 1108
rect 554 332 588 1108
rect 712 332 746 1108
rect 1174 332 1208 1108
rect 1332 332 1366 1108
rect 1794 332 1828 1108
rect 1952 332 1986 1108
rect 2414 332 2448 1108
rect 2572 332 2606 1108
rect 3034 332 3068 1108
rect 3192 332 3226 1108
rect 3654 332 3688 1108
rect 3812 332 3846 1108
rect 4274 332 4308 1108
rect 4432 332 4466 1108
rect 4894 332 4928 1108
rect 5052 332 5086 1108
rect 5514 332 5548 1108
rect 5672 332 5706 1108
rect 6134 332 6168 1108
<< metal1 >>
rect 930 1376 990 1840
rect 1168 1656 1214 1840
rect 1159 1604 1165 1656
rect 1217 1604 1223 1656
rect 928 1324 934 1376
rect 986 1324 992 1376
rect 930 1210 990 1324
rect 208 1204 594 1210
rect 208 1170 220 1204
rect 460 1170 594 1204
rect 208 1164 594 1170
rect 828 1204 1092 1210
rect 828 1170 840 1204
rect 1080 1170 1092 1204
rect 828 1164 1092 1170
rect 86 1108 132 1120
rect 86 332 92 1108
rect 126 332 132 1108
rect 86 80 132 332
rect 548 1108 594 1164
rect 548 332 554 1108
rect 588 332 594 1108
rect 548 80 594 332
rect 706 1108 752 1120
rect 706 332 712 1108
rect 746 332 752 1108
rect 706 216 752 332
rect 1168 1108 1214 1604
rect 1550 1516 1610 1840
rect 1788 1796 1834 1840
rect 1779 1744 1785 1796
rect 1837 1744 1843 1796
rect 1548 1464 1554 1516
rect 1606 1464 1612 1516
rect 1550 1210 1610 1464
rect 1448 1204 1712 1210
rect 1448 1170 1460 1204
rect 1700 1170 1712 1204
rect 1448 1164 1712 1170
rect 1168 332 1174 1108
rect 1208 332 1214 1108
rect 1168 320 1214 332
rect 1326 1108 1372 1120
rect 1326 332 1332 1108
rect 1366 332 1372 1108
rect 1326 216 1372 332
rect 1788 1108 1834 1744
rect 2170 1516 2230 1840
rect 2408 1796 2454 1840
rect 2399 1744 2405 1796
rect 2457 1744 2463 1796
rect 2168 1464 2174 1516
rect 2226 1464 2232 1516
rect 2170 1210 2230 1464
rect 2068 1204 2332 1210
rect 2068 1170 2080 1204
rect 2320 1170 2332 1204
rect 2068 1164 2332 1170
rect 1788 332 1794 1108
rect 1828 332 1834 1108
rect 1788 320 1834 332
rect 1946 1108 1992 1120
rect 1946 332 1952 1108
rect 1986 332 1992 1108
rect 1946 216 1992 332
rect 2408 1108 2454 1744
rect 2790 1376 2850 1840
rect 3028 1656 3074 1840
rect 3019 1604 3025 1656
rect 3077 1604 3083 1656
rect 2788 1324 2794 1376
rect 2846 1324 2852 1376
rect 2790 1210 2850 1324
rect 2688 1204 2952 1210
rect 2688 1170 2700 1204
rect 2940 1170 2952 1204
rect 2688 1164 2952 1170
rect 2408 332 2414 1108
rect 2448 332 2454 1108
rect 2408 320 2454 332
rect 2566 1108 2612 1120
rect 2566 332 2572 1108
rect 2606 332 2612 1108
rect 2566 216 2612 332
rect 3028 1108 3074 1604
rect 3410 1376 3470 1840
rect 3648 1656 3694 1840
rect 3639 1604 3645 1656
rect 3697 1604 3703 1656
rect 3408 1324 3414 1376
rect 3466 1324 3472 1376
rect 3410 1210 3470 1324
rect 3308 1204 3572 1210
rect 3308 1170 3320 1204
rect 3560 1170 3572 1204
rect 3308 1164 3572 1170
rect 3028 332 3034 1108
rect 3068 332 3074 1108
rect 3028 320 3074 332
rect 3186 1108 3232 1120
rect 3186 332 3192 1108
rect 3226 332 3232 1108
rect 3186 216 3232 332
rect 3648 1108 3694 1604
rect 4030 1516 4090 1840
rect 4268 1796 4314 1840
rect 4259 1744 4265 1796
rect 4317 1744 4323 1796
rect 4028 1464 4034 1516
rect 4086 1464 4092 1516
rect 4030 1210 4090 1464
rect 3928 1204 4192 1210
rect 3928 1170 3940 1204
rect 4180 1170 4192 1204
rect 3928 1164 4192 1170
rect 3648 332 3654 1108
rect 3688 332 3694 1108
rect 3648 320 3694 332
rect 3806 1108 3852 1120
rect 3806 332 3812 1108
rect 3846 332 3852 1108
rect 3806 216 3852 332
rect 4268 1108 4314 1744
rect 4650 1516 4710 1840
rect 4888 1796 4934 1840
rect 4879 1744 4885 1796
rect 4937 1744 4943 1796
rect 4648 1464 4654 1516
rect 4706 1464 4712 1516
rect 4650 1210 4710 1464
rect 4548 1204 4812 1210
rect 4548 1170 4560 1204
rect 4800 1170 4812 1204
rect 4548 1164 4812 1170
rect 4268 332 4274 1108
rect 4308 332 4314 1108
rect 4268 320 4314 332
rect 4426 1108 4472 1120
rect 4426 332 4432 1108
rect 4466 332 4472 1108
rect 4426 216 4472 332
rect 4888 1108 4934 1744
rect 5270 1376 5330 1840
rect 5508 1656 5554 1840
rect 5499 1604 5505 1656
rect 5557 1604 5563 1656
rect 5268 1324 5274 1376
rect 5326 1324 5332 1376
rect 5270 1210 5330 1324
rect 5168 1204 5432 1210
rect 5168 1170 5180 1204
rect 5420 1170 5432 1204
rect 5168 1164 5432 1170
rect 4888 332 4894 1108
rect 4928 332 4934 1108
rect 4888 320 4934 332
rect 5046 1108 5092 1120
rect 5046 332 5052 1108
rect 5086 332 5092 1108
rect 5046 216 5092 332
rect 5508 1108 5554 1604
rect 5788 1204 6174 1210
rect 5788 1170 5800 1204
rect 6040 1170 6174 1204
rect 5788 1164 6174 1170
rect 5508 332 5514 1108
rect 5548 332 5554 1108
rect 5508 320 5554 332
rect 5666 1108 5712 1120
rect 5666 332 5672 1108
rect 5706 332 5712 1108
rect 697 164 703 216
rect 755 164 761 216
rect 1317 164 1323 216
rect 1375 164 1381 216
rect 1937 164 1943 216
rect 1995 164 2001 216
rect 2557 164 2563 216
rect 2615 164 2621 216
rect 3177 164 3183 216
rect 3235 164 3241 216
rect 3797 164 3803 216
rect 3855 164 3861 216
rect 4417 164 4423 216
rect 4475 164 4481 216
rect 5037 164 5043 216
rect 5095 164 5101 216
rect 706 150 752 164
rect 1326 150 1372 164
rect 1946 150 1992 164
rect 2566 150 2612 164
rect 3186 150 3232 164
rect 3806 150 3852 164
rect 4426 150 4472 164
rect 5046 150 5092 164
rect 5666 80 5712 332
rect 6128 1108 6174 1164
rect 6128 332 6134 1108
rect 6168 332 6174 1108
rect 6128 80 6174 332
rect 0 0 6260 80
<< via1 >>
rect 1165 1604 1217 1656
rect 934 1324 986 1376
rect 1785 1744 1837 1796
rect 1554 1464 1606 1516
rect 2405 1744 2457 1796
rect 2174 1464 2226 1516
rect 3025 1604 3077 1656
rect 2794 1324 2846 1376
rect 3645 1604 3697 1656
rect 3414 1324 3466 1376
rect 4265 1744 4317 1796
rect 4034 1464 4086 1516
rect 4885 1744 4937 1796
rect 4654 1464 4706 1516
rect 5505 1604 5557 1656
rect 5274 1324 5326 1376
rect 703 164 755 216
rect 1323 164 1375 216
rect 1943 164 1995 216
rect 2563 164 2615 216
rect 3183 164 3235 216
rect 3803 164 3855 216
rect 4423 164 4475 216
rect 5043 164 5095 216
<< metal2 >>
rect 1785 1800 1837 1802
rect 2405 1800 2457 1802
rect 4265 1800 4317 1802
rect 4885 1800 4937 1802
rect 660 1796 5600 1800
rect 660 1744 1785 1796
rect 1837 1744 2405 1796
rect 2457 1744 4265 1796
rect 4317 1744 4885 1796
rect 4937 1744 5600 1796
rect 660 1740 5600 1744
rect 1785 1738 1837 1740
rect 2405 1738 2457 1740
rect 4265 1738 4317 1740
rect 4885 1738 4937 1740
rect 1165 1660 1217 1662
rect 3025 1660 3077 1662
rect 3645 1660 3697 1662
rect 5505 1660 5557 1662
rect 660 1656 5600 1660
rect 660 1604 1165 1656
rect 1217 1604 3025 1656
rect 3077 1604 3645 1656
rect 3697 1604 5505 1656
rect 5557 1604 5600 1656
rect 660 1600 5600 1604
rect 1165 1598 1217 1600
rect 3025 1598 3077 1600
rect 3645 1598 3697 1600
rect 5505 1598 5557 1600
rect 1554 1520 1606 1522
rect 2174 1520 2226 1522
rect 4034 1520 4086 1522
rect 4654 1520 4706 1522
rect 660 1516 5600 1520
rect 660 1464 1554 1516
rect 1606 1464 2174 1516
rect 2226 1464 4034 1516
rect 4086 1464 4654 1516
rect 4706 1464 5600 1516
rect 660 1460 5600 1464
rect 1554 1458 1606 1460
rect 2174 1458 2226 1460
rect 4034 1458 4086 1460
rect 4654 1458 4706 1460
rect 934 1380 986 1382
rect 2794 1380 2846 1382
rect 3414 1380 3466 1382
rect 5274 1380 5326 1382
rect 660 1376 5600 1380
rect 660 1324 934 1376
rect 986 1324 2794 1376
rect 2846 1324 3414 1376
rect 3466 1324 5274 1376
rect 5326 1324 5600 1376
rect 660 1320 5600 1324
rect 934 1318 986 1320
rect 2794 1318 2846 1320
rect 3414 1318 3466 1320
rect 5274 1318 5326 1320
rect 703 220 755 222
rect 1323 220 1375 222
rect 1943 220 1995 222
rect 2563 220 2615 222
rect 3183 220 3235 222
rect 3803 220 3855 222
rect 4423 220 4475 222
rect 5043 220 5095 222
rect 660 216 5600 220
rect 660 164 703 216
rect 755 164 1323 216
rect 1375 164 1943 216
rect 1995 164 2563 216
rect 2615 164 3183 216
rect 3235 164 3803 216
rect 3855 164 4423 216
rect 4475 164 5043 216
rect 5095 164 5600 216
rect 660 160 5600 164
rect 703 158 755 160
rect 1323 158 1375 160
rect 1943 158 1995 160
rect 2563 158 2615 160
rect 3183 158 3235 160
rect 3803 158 3855 160
rect 4423 158 4475 160
rect 5043 158 5095 160
<< labels >>
rlabel metal1 0 0 6260 80 0 VSS
port 1 nsew
rlabel metal2 660 160 5600 220 0 S
port 2 nsew
rlabel metal2 660 1320 5600 1380 0 G1
port 3 nsew
rlabel metal2 660 1460 5600 1520 0 G2
port 4 nsew
rlabel metal2 660 1600 5600 1660 0 D1
port 5 nsew
rlabel metal2 660 1740 5600 1800 0 D2
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 6260 1920
string generator leaves/differential_pair_n.tcl
<< end >>
