magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 5420 8500
<< pmoslvt >>
rect 160 4100 560 8000
rect 760 4100 1160 8000
rect 1260 4100 1660 8000
rect 1760 4100 2160 8000
rect 2260 4100 2660 8000
rect 2760 4100 3160 8000
rect 3260 4100 3660 8000
rect 3760 4100 4160 8000
rect 4260 4100 4660 8000
rect 4860 4100 5260 8000
rect 160 140 560 4040
rect 760 140 1160 4040
rect 1260 140 1660 4040
rect 1760 140 2160 4040
rect 2260 140 2660 4040
rect 2760 140 3160 4040
rect 3260 140 3660 4040
rect 3760 140 4160 4040
rect 4260 140 4660 4040
rect 4860 140 5260 4040
<< pdiff >>
rect 160 8048 560 8060
rect 160 8014 180 8048
rect 540 8014 560 8048
rect 160 8000 560 8014
rect 760 8048 1160 8060
rect 760 8014 780 8048
rect 1140 8014 1160 8048
rect 760 8000 1160 8014
rect 1260 8048 1660 8060
rect 1260 8014 1280 8048
rect 1640 8014 1660 8048
rect 1260 8000 1660 8014
rect 1760 8048 2160 8060
rect 1760 8014 1780 8048
rect 2140 8014 2160 8048
rect 1760 8000 2160 8014
rect 2260 8048 2660 8060
rect 2260 8014 2280 8048
rect 2640 8014 2660 8048
rect 2260 8000 2660 8014
rect 2760 8048 3160 8060
rect 2760 8014 2780 8048
rect 3140 8014 3160 8048
rect 2760 8000 3160 8014
rect 3260 8048 3660 8060
rect 3260 8014 3280 8048
rect 3640 8014 3660 8048
rect 3260 8000 3660 8014
rect 3760 8048 4160 8060
rect 3760 8014 3780 8048
rect 4140 8014 4160 8048
rect 3760 8000 4160 8014
rect 4260 8048 4660 8060
rect 4260 8014 4280 8048
rect 4640 8014 4660 8048
rect 4260 8000 4660 8014
rect 4860 8048 5260 8060
rect 4860 8014 4880 8048
rect 5240 8014 5260 8048
rect 4860 8000 5260 8014
rect 160 4040 560 4100
rect 760 4040 1160 4100
rect 1260 4040 1660 4100
rect 1760 4040 2160 4100
rect 2260 4040 2660 4100
rect 2760 4040 3160 4100
rect 3260 4040 3660 4100
rect 3760 4040 4160 4100
rect 4260 4040 4660 4100
rect 4860 4040 5260 4100
rect 160 126 560 140
rect 160 92 180 126
rect 540 92 560 126
rect 160 80 560 92
rect 760 126 1160 140
rect 760 92 780 126
rect 1140 92 1160 126
rect 760 80 1160 92
rect 1260 126 1660 140
rect 1260 92 1280 126
rect 1640 92 1660 126
rect 1260 80 1660 92
rect 1760 126 2160 140
rect 1760 92 1780 126
rect 2140 92 2160 126
rect 1760 80 2160 92
rect 2260 126 2660 140
rect 2260 92 2280 126
rect 2640 92 2660 126
rect 2260 80 2660 92
rect 2760 126 3160 140
rect 2760 92 2780 126
rect 3140 92 3160 126
rect 2760 80 3160 92
rect 3260 126 3660 140
rect 3260 92 3280 126
rect 3640 92 3660 126
rect 3260 80 3660 92
rect 3760 126 4160 140
rect 3760 92 3780 126
rect 4140 92 4160 126
rect 3760 80 4160 92
rect 4260 126 4660 140
rect 4260 92 4280 126
rect 4640 92 4660 126
rect 4260 80 4660 92
rect 4860 126 5260 140
rect 4860 92 4880 126
rect 5240 92 5260 126
rect 4860 80 5260 92
<< pdiffc >>
rect 180 8014 540 8048
rect 780 8014 1140 8048
rect 1280 8014 1640 8048
rect 1780 8014 2140 8048
rect 2280 8014 2640 8048
rect 2780 8014 3140 8048
rect 3280 8014 3640 8048
rect 3780 8014 4140 8048
rect 4280 8014 4640 8048
rect 4880 8014 5240 8048
rect 180 92 540 126
rect 780 92 1140 126
rect 1280 92 1640 126
rect 1780 92 2140 126
rect 2280 92 2640 126
rect 2780 92 3140 126
rect 3280 92 3640 126
rect 3780 92 4140 126
rect 4280 92 4640 126
rect 4880 92 5240 126
<< poly >>
rect 60 7980 160 8000
rect 60 4140 76 7980
rect 110 4140 160 7980
rect 60 4100 160 4140
rect 560 4100 586 8000
rect 660 7980 760 8000
rect 660 4140 676 7980
rect 710 4140 760 7980
rect 660 4100 760 4140
rect 1160 4100 1260 8000
rect 1660 4100 1760 8000
rect 2160 4100 2260 8000
rect 2660 4100 2760 8000
rect 3160 4100 3260 8000
rect 3660 4100 3760 8000
rect 4160 4100 4260 8000
rect 4660 7980 4760 8000
rect 4660 4140 4710 7980
rect 4744 4140 4760 7980
rect 4660 4100 4760 4140
rect 4834 4100 4860 8000
rect 5260 7980 5360 8000
rect 5260 4140 5310 7980
rect 5344 4140 5360 7980
rect 5260 4100 5360 4140
rect 60 4020 160 4040
rect 60 180 76 4020
rect 110 180 160 4020
rect 60 140 160 180
rect 560 140 586 4040
rect 660 4020 760 4040
rect 660 180 676 4020
rect 710 180 760 4020
rect 660 140 760 180
rect 1160 140 1260 4040
rect 1660 140 1760 4040
rect 2160 140 2260 4040
rect 2660 140 2760 4040
rect 3160 140 3260 4040
rect 3660 140 3760 4040
rect 4160 140 4260 4040
rect 4660 4020 4760 4040
rect 4660 180 4710 4020
rect 4744 180 4760 4020
rect 4660 140 4760 180
rect 4834 140 4860 4040
rect 5260 4020 5360 4040
rect 5260 180 5310 4020
rect 5344 180 5360 4020
rect 5260 140 5360 180
<< polycont >>
rect 76 4140 110 7980
rect 676 4140 710 7980
rect 4710 4140 4744 7980
rect 5310 4140 5344 7980
rect 76 180 110 4020
rect 676 180 710 4020
rect 4710 180 4744 4020
rect 5310 180 5344 4020
<< locali >>
rect 164 8014 180 8048
rect 540 8014 556 8048
rect 764 8014 780 8048
rect 1140 8014 1156 8048
rect 1264 8014 1280 8048
rect 1640 8014 1656 8048
rect 1764 8014 1780 8048
rect 2140 8014 2156 8048
rect 2264 8014 2280 8048
rect 2640 8014 2656 8048
rect 2764 8014 2780 8048
rect 3140 8014 3156 8048
rect 3264 8014 3280 8048
rect 3640 8014 3656 8048
rect 3764 8014 3780 8048
rect 4140 8014 4156 8048
rect 4264 8014 4280 8048
rect 4640 8014 4656 8048
rect 4864 8014 4880 8048
rect 5240 8014 5256 8048
rect 76 7980 110 7996
rect 76 4124 110 4140
rect 676 7980 710 7996
rect 676 4124 710 4140
rect 4710 7980 4744 7996
rect 4710 4124 4744 4140
rect 5310 7980 5344 7996
rect 5310 4124 5344 4140
rect 76 4020 110 4036
rect 76 164 110 180
rect 676 4020 710 4036
rect 676 164 710 180
rect 4710 4020 4744 4036
rect 4710 164 4744 180
rect 5310 4020 5344 4036
rect 5310 164 5344 180
rect 164 92 180 126
rect 540 92 556 126
rect 764 92 780 126
rect 1140 92 1156 126
rect 1264 92 1280 126
rect 1640 92 1656 126
rect 1764 92 1780 126
rect 2140 92 2156 126
rect 2264 92 2280 126
rect 2640 92 2656 126
rect 2764 92 2780 126
rect 3140 92 3156 126
rect 3264 92 3280 126
rect 3640 92 3656 126
rect 3764 92 3780 126
rect 4140 92 4156 126
rect 4264 92 4280 126
rect 4640 92 4656 126
rect 4864 92 4880 126
rect 5240 92 5256 126
<< viali >>
rect 180 8014 540 8048
rect 780 8014 1140 8048
rect 1280 8014 1640 8048
rect 1780 8014 2140 8048
rect 2280 8014 2640 8048
rect 2780 8014 3140 8048
rect 3280 8014 3640 8048
rect 3780 8014 4140 8048
rect 4280 8014 4640 8048
rect 4880 8014 5240 8048
rect 76 4140 110 7980
rect 676 4140 710 7980
rect 4710 4140 4744 7980
rect 5310 4140 5344 7980
rect 76 180 110 4020
rect 676 180 710 4020
rect 4710 180 4744 4020
rect 5310 180 5344 4020
rect 180 92 540 126
rect 780 92 1140 126
rect 1280 92 1640 126
rect 1780 92 2140 126
rect 2280 92 2640 126
rect 2780 92 3140 126
rect 3280 92 3640 126
rect 3780 92 4140 126
rect 4280 92 4640 126
rect 4880 92 5240 126
<< metal1 >>
rect 664 8236 722 8420
rect 930 8236 990 8420
rect 1430 8376 1490 8420
rect 1930 8376 1990 8420
rect 1428 8324 1434 8376
rect 1486 8324 1492 8376
rect 1928 8324 1934 8376
rect 1986 8324 1992 8376
rect 661 8184 667 8236
rect 719 8184 725 8236
rect 928 8184 934 8236
rect 986 8184 992 8236
rect 64 8048 552 8054
rect 64 8014 180 8048
rect 540 8014 552 8048
rect 64 8008 552 8014
rect 64 7980 122 8008
rect 64 4140 76 7980
rect 110 4140 122 7980
rect 64 4020 122 4140
rect 64 180 76 4020
rect 110 180 122 4020
rect 64 132 122 180
rect 664 7980 722 8184
rect 930 8054 990 8184
rect 1430 8054 1490 8324
rect 1930 8054 1990 8324
rect 2430 8236 2490 8420
rect 2930 8236 2990 8420
rect 3430 8376 3490 8420
rect 3930 8376 3990 8420
rect 3428 8324 3434 8376
rect 3486 8324 3492 8376
rect 3928 8324 3934 8376
rect 3986 8324 3992 8376
rect 2428 8184 2434 8236
rect 2486 8184 2492 8236
rect 2928 8184 2934 8236
rect 2986 8184 2992 8236
rect 2430 8054 2490 8184
rect 2930 8054 2990 8184
rect 3430 8054 3490 8324
rect 3930 8054 3990 8324
rect 4430 8236 4490 8420
rect 4698 8236 4756 8420
rect 4428 8184 4434 8236
rect 4486 8184 4492 8236
rect 4695 8184 4701 8236
rect 4753 8184 4759 8236
rect 4430 8054 4490 8184
rect 768 8048 1152 8054
rect 768 8014 780 8048
rect 1140 8014 1152 8048
rect 768 8008 1152 8014
rect 1268 8048 1652 8054
rect 1268 8014 1280 8048
rect 1640 8014 1652 8048
rect 1268 8008 1652 8014
rect 1768 8048 2152 8054
rect 1768 8014 1780 8048
rect 2140 8014 2152 8048
rect 1768 8008 2152 8014
rect 2268 8048 2652 8054
rect 2268 8014 2280 8048
rect 2640 8014 2652 8048
rect 2268 8008 2652 8014
rect 2768 8048 3152 8054
rect 2768 8014 2780 8048
rect 3140 8014 3152 8048
rect 2768 8008 3152 8014
rect 3268 8048 3652 8054
rect 3268 8014 3280 8048
rect 3640 8014 3652 8048
rect 3268 8008 3652 8014
rect 3768 8048 4152 8054
rect 3768 8014 3780 8048
rect 4140 8014 4152 8048
rect 3768 8008 4152 8014
rect 4268 8048 4652 8054
rect 4268 8014 4280 8048
rect 4640 8014 4652 8048
rect 4268 8008 4652 8014
rect 664 4140 676 7980
rect 710 4140 722 7980
rect 664 4020 722 4140
rect 664 180 676 4020
rect 710 180 722 4020
rect 664 168 722 180
rect 4698 7980 4756 8184
rect 4868 8048 5356 8054
rect 4868 8014 4880 8048
rect 5240 8014 5356 8048
rect 4868 8008 5356 8014
rect 4698 4140 4710 7980
rect 4744 4140 4756 7980
rect 4698 4020 4756 4140
rect 4698 180 4710 4020
rect 4744 180 4756 4020
rect 4698 168 4756 180
rect 5298 7980 5356 8008
rect 5298 4140 5310 7980
rect 5344 4140 5356 7980
rect 5298 4020 5356 4140
rect 5298 180 5310 4020
rect 5344 180 5356 4020
rect 5298 132 5356 180
rect 0 126 5420 132
rect 0 92 180 126
rect 540 92 780 126
rect 1140 92 1280 126
rect 1640 92 1780 126
rect 2140 92 2280 126
rect 2640 92 2780 126
rect 3140 92 3280 126
rect 3640 92 3780 126
rect 4140 92 4280 126
rect 4640 92 4880 126
rect 5240 92 5420 126
rect 0 0 5420 92
<< via1 >>
rect 1434 8324 1486 8376
rect 1934 8324 1986 8376
rect 667 8184 719 8236
rect 934 8184 986 8236
rect 3434 8324 3486 8376
rect 3934 8324 3986 8376
rect 2434 8184 2486 8236
rect 2934 8184 2986 8236
rect 4434 8184 4486 8236
rect 4701 8184 4753 8236
<< metal2 >>
rect 1434 8380 1486 8382
rect 1934 8380 1986 8382
rect 3434 8380 3486 8382
rect 3934 8380 3986 8382
rect 640 8376 4780 8380
rect 640 8324 1434 8376
rect 1486 8324 1934 8376
rect 1986 8324 3434 8376
rect 3486 8324 3934 8376
rect 3986 8324 4780 8376
rect 640 8320 4780 8324
rect 1434 8318 1486 8320
rect 1934 8318 1986 8320
rect 3434 8318 3486 8320
rect 3934 8318 3986 8320
rect 667 8240 719 8242
rect 934 8240 986 8242
rect 2434 8240 2486 8242
rect 2934 8240 2986 8242
rect 4434 8240 4486 8242
rect 4701 8240 4753 8242
rect 640 8236 4780 8240
rect 640 8184 667 8236
rect 719 8184 934 8236
rect 986 8184 2434 8236
rect 2486 8184 2934 8236
rect 2986 8184 4434 8236
rect 4486 8184 4701 8236
rect 4753 8184 4780 8236
rect 640 8180 4780 8184
rect 667 8178 719 8180
rect 934 8178 986 8180
rect 2434 8178 2486 8180
rect 2934 8178 2986 8180
rect 4434 8178 4486 8180
rect 4701 8178 4753 8180
<< labels >>
rlabel metal1 0 0 5420 132 0 VBB
port 1 nsew
rlabel metal2 640 8180 4780 8240 0 IN
port 2 nsew
rlabel metal2 640 8320 4780 8380 0 OUT
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 5420 8500
string generator leaves/current_mirror_p.tcl
<< end >>
