magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 6260 5120
<< pmoslvt >>
rect 140 320 540 4320
rect 760 320 1160 4320
rect 1380 320 1780 4320
rect 2000 320 2400 4320
rect 2620 320 3020 4320
rect 3240 320 3640 4320
rect 3860 320 4260 4320
rect 4480 320 4880 4320
rect 5100 320 5500 4320
rect 5720 320 6120 4320
<< pdiff >>
rect 80 4308 140 4320
rect 80 332 92 4308
rect 126 332 140 4308
rect 80 320 140 332
rect 540 4308 600 4320
rect 540 332 554 4308
rect 588 332 600 4308
rect 540 320 600 332
rect 700 4308 760 4320
rect 700 332 712 4308
rect 746 332 760 4308
rect 700 320 760 332
rect 1160 4308 1220 4320
rect 1160 332 1174 4308
rect 1208 332 1220 4308
rect 1160 320 1220 332
rect 1320 4308 1380 4320
rect 1320 332 1332 4308
rect 1366 332 1380 4308
rect 1320 320 1380 332
rect 1780 4308 1840 4320
rect 1780 332 1794 4308
rect 1828 332 1840 4308
rect 1780 320 1840 332
rect 1940 4308 2000 4320
rect 1940 332 1952 4308
rect 1986 332 2000 4308
rect 1940 320 2000 332
rect 2400 4308 2460 4320
rect 2400 332 2414 4308
rect 2448 332 2460 4308
rect 2400 320 2460 332
rect 2560 4308 2620 4320
rect 2560 332 2572 4308
rect 2606 332 2620 4308
rect 2560 320 2620 332
rect 3020 4308 3080 4320
rect 3020 332 3034 4308
rect 3068 332 3080 4308
rect 3020 320 3080 332
rect 3180 4308 3240 4320
rect 3180 332 3192 4308
rect 3226 332 3240 4308
rect 3180 320 3240 332
rect 3640 4308 3700 4320
rect 3640 332 3654 4308
rect 3688 332 3700 4308
rect 3640 320 3700 332
rect 3800 4308 3860 4320
rect 3800 332 3812 4308
rect 3846 332 3860 4308
rect 3800 320 3860 332
rect 4260 4308 4320 4320
rect 4260 332 4274 4308
rect 4308 332 4320 4308
rect 4260 320 4320 332
rect 4420 4308 4480 4320
rect 4420 332 4432 4308
rect 4466 332 4480 4308
rect 4420 320 4480 332
rect 4880 4308 4940 4320
rect 4880 332 4894 4308
rect 4928 332 4940 4308
rect 4880 320 4940 332
rect 5040 4308 5100 4320
rect 5040 332 5052 4308
rect 5086 332 5100 4308
rect 5040 320 5100 332
rect 5500 4308 5560 4320
rect 5500 332 5514 4308
rect 5548 332 5560 4308
rect 5500 320 5560 332
rect 5660 4308 5720 4320
rect 5660 332 5672 4308
rect 5706 332 5720 4308
rect 5660 320 5720 332
rect 6120 4308 6180 4320
rect 6120 332 6134 4308
rect 6168 332 6180 4308
rect 6120 320 6180 332
<< pdiffc >>
rect 92 332 126 4308
rect 554 332 588 4308
rect 712 332 746 4308
rect 1174 332 1208 4308
rect 1332 332 1366 4308
rect 1794 332 1828 4308
rect 1952 332 1986 4308
rect 2414 332 2448 4308
rect 2572 332 2606 4308
rect 3034 332 3068 4308
rect 3192 332 3226 4308
rect 3654 332 3688 4308
rect 3812 332 3846 4308
rect 4274 332 4308 4308
rect 4432 332 4466 4308
rect 4894 332 4928 4308
rect 5052 332 5086 4308
rect 5514 332 5548 4308
rect 5672 332 5706 4308
rect 6134 332 6168 4308
<< poly >>
rect 140 4404 540 4420
rect 140 4370 220 4404
rect 460 4370 540 4404
rect 140 4320 540 4370
rect 760 4404 1160 4420
rect 760 4370 840 4404
rect 1080 4370 1160 4404
rect 760 4320 1160 4370
rect 1380 4404 1780 4420
rect 1380 4370 1460 4404
rect 1700 4370 1780 4404
rect 1380 4320 1780 4370
rect 2000 4404 2400 4420
rect 2000 4370 2080 4404
rect 2320 4370 2400 4404
rect 2000 4320 2400 4370
rect 2620 4404 3020 4420
rect 2620 4370 2700 4404
rect 2940 4370 3020 4404
rect 2620 4320 3020 4370
rect 3240 4404 3640 4420
rect 3240 4370 3320 4404
rect 3560 4370 3640 4404
rect 3240 4320 3640 4370
rect 3860 4404 4260 4420
rect 3860 4370 3940 4404
rect 4180 4370 4260 4404
rect 3860 4320 4260 4370
rect 4480 4404 4880 4420
rect 4480 4370 4560 4404
rect 4800 4370 4880 4404
rect 4480 4320 4880 4370
rect 5100 4404 5500 4420
rect 5100 4370 5180 4404
rect 5420 4370 5500 4404
rect 5100 4320 5500 4370
rect 5720 4404 6120 4420
rect 5720 4370 5800 4404
rect 6040 4370 6120 4404
rect 5720 4320 6120 4370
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
rect 220 4370 460 4404
rect 840 4370 1080 4404
rect 1460 4370 1700 4404
rect 2080 4370 2320 4404
rect 2700 4370 2940 4404
rect 3320 4370 3560 4404
rect 3940 4370 4180 4404
rect 4560 4370 4800 4404
rect 5180 4370 5420 4404
rect 5800 4370 6040 4404
<< locali >>
rect 204 4370 220 4404
rect 460 4370 476 4404
rect 824 4370 840 4404
rect 1080 4370 1096 4404
rect 1444 4370 1460 4404
rect 1700 4370 1716 4404
rect 2064 4370 2080 4404
rect 2320 4370 2336 4404
rect 2684 4370 2700 4404
rect 2940 4370 2956 4404
rect 3304 4370 3320 4404
rect 3560 4370 3576 4404
rect 3924 4370 3940 4404
rect 4180 4370 4196 4404
rect 4544 4370 4560 4404
rect 4800 4370 4816 4404
rect 5164 4370 5180 4404
rect 5420 4370 5436 4404
rect 5784 4370 5800 4404
rect 6040 4370 6056 4404
rect 92 4308 126 4324
rect 92 316 126 332
rect 554 4308 588 4324
rect 554 316 588 332
rect 712 4308 746 4324
rect 712 316 746 332
rect 1174 4308 1208 4324
rect 1174 316 1208 332
rect 1332 4308 1366 4324
rect 1332 316 1366 332
rect 1794 4308 1828 4324
rect 1794 316 1828 332
rect 1952 4308 1986 4324
rect 1952 316 1986 332
rect 2414 4308 2448 4324
rect 2414 316 2448 332
rect 2572 4308 2606 4324
rect 2572 316 2606 332
rect 3034 4308 3068 4324
rect 3034 316 3068 332
rect 3192 4308 3226 4324
rect 3192 316 3226 332
rect 3654 4308 3688 4324
rect 3654 316 3688 332
rect 3812 4308 3846 4324
rect 3812 316 3846 332
rect 4274 4308 4308 4324
rect 4274 316 4308 332
rect 4432 4308 4466 4324
rect 4432 316 4466 332
rect 4894 4308 4928 4324
rect 4894 316 4928 332
rect 5052 4308 5086 4324
rect 5052 316 5086 332
rect 5514 4308 5548 4324
rect 5514 316 5548 332
rect 5672 4308 5706 4324
rect 5672 316 5706 332
rect 6134 4308 6168 4324
rect 6134 316 6168 332
<< viali >>
rect 220 4370 460 4404
rect 840 4370 1080 4404
rect 1460 4370 1700 4404
rect 2080 4370 2320 4404
rect 2700 4370 2940 4404
rect 3320 4370 3560 4404
rect 3940 4370 4180 4404
rect 4560 4370 4800 4404
rect 5180 4370 5420 4404
rect 5800 4370 6040 4404
rect 92 332 126 4308
rect 554 332 588 4308
rect 712 332 746 4308
rect 1174 332 1208 4308
rect 1332 332 1366 4308
rect 1794 332 1828 4308
rect 1952 332 1986 4308
rect 2414 332 2448 4308
rect 2572 332 2606 4308
rect 3034 332 3068 4308
rect 3192 332 3226 4308
rect 3654 332 3688 4308
rect 3812 332 3846 4308
rect 4274 332 4308 4308
rect 4432 332 4466 4308
rect 4894 332 4928 4308
rect 5052 332 5086 4308
rect 5514 332 5548 4308
rect 5672 332 5706 4308
rect 6134 332 6168 4308
<< metal1 >>
rect 930 4576 990 5040
rect 1168 4856 1214 5040
rect 1159 4804 1165 4856
rect 1217 4804 1223 4856
rect 928 4524 934 4576
rect 986 4524 992 4576
rect 930 4410 990 4524
rect 208 4404 594 4410
rect 208 4370 220 4404
rect 460 4370 594 4404
rect 208 4364 594 4370
rect 828 4404 1092 4410
rect 828 4370 840 4404
rect 1080 4370 1092 4404
rect 828 4364 1092 4370
rect 86 4308 132 4320
rect 86 332 92 4308
rect 126 332 132 4308
rect 86 80 132 332
rect 548 4308 594 4364
rect 548 332 554 4308
rect 588 332 594 4308
rect 548 80 594 332
rect 706 4308 752 4320
rect 706 332 712 4308
rect 746 332 752 4308
rect 706 216 752 332
rect 1168 4308 1214 4804
rect 1550 4716 1610 5040
rect 1788 4996 1834 5040
rect 1779 4944 1785 4996
rect 1837 4944 1843 4996
rect 1548 4664 1554 4716
rect 1606 4664 1612 4716
rect 1550 4410 1610 4664
rect 1448 4404 1712 4410
rect 1448 4370 1460 4404
rect 1700 4370 1712 4404
rect 1448 4364 1712 4370
rect 1168 332 1174 4308
rect 1208 332 1214 4308
rect 1168 320 1214 332
rect 1326 4308 1372 4320
rect 1326 332 1332 4308
rect 1366 332 1372 4308
rect 1326 216 1372 332
rect 1788 4308 1834 4944
rect 2170 4716 2230 5040
rect 2408 4996 2454 5040
rect 2399 4944 2405 4996
rect 2457 4944 2463 4996
rect 2168 4664 2174 4716
rect 2226 4664 2232 4716
rect 2170 4410 2230 4664
rect 2068 4404 2332 4410
rect 2068 4370 2080 4404
rect 2320 4370 2332 4404
rect 2068 4364 2332 4370
rect 1788 332 1794 4308
rect 1828 332 1834 4308
rect 1788 320 1834 332
rect 1946 4308 1992 4320
rect 1946 332 1952 4308
rect 1986 332 1992 4308
rect 1946 216 1992 332
rect 2408 4308 2454 4944
rect 2790 4576 2850 5040
rect 3028 4856 3074 5040
rect 3019 4804 3025 4856
rect 3077 4804 3083 4856
rect 2788 4524 2794 4576
rect 2846 4524 2852 4576
rect 2790 4410 2850 4524
rect 2688 4404 2952 4410
rect 2688 4370 2700 4404
rect 2940 4370 2952 4404
rect 2688 4364 2952 4370
rect 2408 332 2414 4308
rect 2448 332 2454 4308
rect 2408 320 2454 332
rect 2566 4308 2612 4320
rect 2566 332 2572 4308
rect 2606 332 2612 4308
rect 2566 216 2612 332
rect 3028 4308 3074 4804
rect 3410 4576 3470 5040
rect 3648 4856 3694 5040
rect 3639 4804 3645 4856
rect 3697 4804 3703 4856
rect 3408 4524 3414 4576
rect 3466 4524 3472 4576
rect 3410 4410 3470 4524
rect 3308 4404 3572 4410
rect 3308 4370 3320 4404
rect 3560 4370 3572 4404
rect 3308 4364 3572 4370
rect 3028 332 3034 4308
rect 3068 332 3074 4308
rect 3028 320 3074 332
rect 3186 4308 3232 4320
rect 3186 332 3192 4308
rect 3226 332 3232 4308
rect 3186 216 3232 332
rect 3648 4308 3694 4804
rect 4030 4716 4090 5040
rect 4268 4996 4314 5040
rect 4259 4944 4265 4996
rect 4317 4944 4323 4996
rect 4028 4664 4034 4716
rect 4086 4664 4092 4716
rect 4030 4410 4090 4664
rect 3928 4404 4192 4410
rect 3928 4370 3940 4404
rect 4180 4370 4192 4404
rect 3928 4364 4192 4370
rect 3648 332 3654 4308
rect 3688 332 3694 4308
rect 3648 320 3694 332
rect 3806 4308 3852 4320
rect 3806 332 3812 4308
rect 3846 332 3852 4308
rect 3806 216 3852 332
rect 4268 4308 4314 4944
rect 4650 4716 4710 5040
rect 4888 4996 4934 5040
rect 4879 4944 4885 4996
rect 4937 4944 4943 4996
rect 4648 4664 4654 4716
rect 4706 4664 4712 4716
rect 4650 4410 4710 4664
rect 4548 4404 4812 4410
rect 4548 4370 4560 4404
rect 4800 4370 4812 4404
rect 4548 4364 4812 4370
rect 4268 332 4274 4308
rect 4308 332 4314 4308
rect 4268 320 4314 332
rect 4426 4308 4472 4320
rect 4426 332 4432 4308
rect 4466 332 4472 4308
rect 4426 216 4472 332
rect 4888 4308 4934 4944
rect 5270 4576 5330 5040
rect 5508 4856 5554 5040
rect 5499 4804 5505 4856
rect 5557 4804 5563 4856
rect 5268 4524 5274 4576
rect 5326 4524 5332 4576
rect 5270 4410 5330 4524
rect 5168 4404 5432 4410
rect 5168 4370 5180 4404
rect 5420 4370 5432 4404
rect 5168 4364 5432 4370
rect 4888 332 4894 4308
rect 4928 332 4934 4308
rect 4888 320 4934 332
rect 5046 4308 5092 4320
rect 5046 332 5052 4308
rect 5086 332 5092 4308
rect 5046 216 5092 332
rect 5508 4308 5554 4804
rect 5788 4404 6174 4410
rect 5788 4370 5800 4404
rect 6040 4370 6174 4404
rect 5788 4364 6174 4370
rect 5508 332 5514 4308
rect 5548 332 5554 4308
rect 5508 320 5554 332
rect 5666 4308 5712 4320
rect 5666 332 5672 4308
rect 5706 332 5712 4308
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
rect 6128 4308 6174 4364
rect 6128 332 6134 4308
rect 6168 332 6174 4308
rect 6128 80 6174 332
rect 0 0 6260 80
<< via1 >>
rect 1165 4804 1217 4856
rect 934 4524 986 4576
rect 1785 4944 1837 4996
rect 1554 4664 1606 4716
rect 2405 4944 2457 4996
rect 2174 4664 2226 4716
rect 3025 4804 3077 4856
rect 2794 4524 2846 4576
rect 3645 4804 3697 4856
rect 3414 4524 3466 4576
rect 4265 4944 4317 4996
rect 4034 4664 4086 4716
rect 4885 4944 4937 4996
rect 4654 4664 4706 4716
rect 5505 4804 5557 4856
rect 5274 4524 5326 4576
rect 703 164 755 216
rect 1323 164 1375 216
rect 1943 164 1995 216
rect 2563 164 2615 216
rect 3183 164 3235 216
rect 3803 164 3855 216
rect 4423 164 4475 216
rect 5043 164 5095 216
<< metal2 >>
rect 1785 5000 1837 5002
rect 2405 5000 2457 5002
rect 4265 5000 4317 5002
rect 4885 5000 4937 5002
rect 660 4996 5600 5000
rect 660 4944 1785 4996
rect 1837 4944 2405 4996
rect 2457 4944 4265 4996
rect 4317 4944 4885 4996
rect 4937 4944 5600 4996
rect 660 4940 5600 4944
rect 1785 4938 1837 4940
rect 2405 4938 2457 4940
rect 4265 4938 4317 4940
rect 4885 4938 4937 4940
rect 1165 4860 1217 4862
rect 3025 4860 3077 4862
rect 3645 4860 3697 4862
rect 5505 4860 5557 4862
rect 660 4856 5600 4860
rect 660 4804 1165 4856
rect 1217 4804 3025 4856
rect 3077 4804 3645 4856
rect 3697 4804 5505 4856
rect 5557 4804 5600 4856
rect 660 4800 5600 4804
rect 1165 4798 1217 4800
rect 3025 4798 3077 4800
rect 3645 4798 3697 4800
rect 5505 4798 5557 4800
rect 1554 4720 1606 4722
rect 2174 4720 2226 4722
rect 4034 4720 4086 4722
rect 4654 4720 4706 4722
rect 660 4716 5600 4720
rect 660 4664 1554 4716
rect 1606 4664 2174 4716
rect 2226 4664 4034 4716
rect 4086 4664 4654 4716
rect 4706 4664 5600 4716
rect 660 4660 5600 4664
rect 1554 4658 1606 4660
rect 2174 4658 2226 4660
rect 4034 4658 4086 4660
rect 4654 4658 4706 4660
rect 934 4580 986 4582
rect 2794 4580 2846 4582
rect 3414 4580 3466 4582
rect 5274 4580 5326 4582
rect 660 4576 5600 4580
rect 660 4524 934 4576
rect 986 4524 2794 4576
rect 2846 4524 3414 4576
rect 3466 4524 5274 4576
rect 5326 4524 5600 4576
rect 660 4520 5600 4524
rect 934 4518 986 4520
rect 2794 4518 2846 4520
rect 3414 4518 3466 4520
rect 5274 4518 5326 4520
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
rlabel metal1 0 0 6260 80 0 VBB
port 1 nsew
rlabel metal2 660 160 5600 220 0 S
port 2 nsew
rlabel metal2 660 4520 5600 4580 0 G1
port 3 nsew
rlabel metal2 660 4660 5600 4720 0 G2
port 4 nsew
rlabel metal2 660 4800 5600 4860 0 D1
port 5 nsew
rlabel metal2 660 4940 5600 5000 0 D2
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 6260 5120
string generator leaves/differential_pair_p.tcl
<< end >>
