magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 160 140 560 1740
rect 760 140 1160 1740
rect 1260 140 1660 1740
rect 1760 140 2160 1740
rect 2260 140 2660 1740
rect 2760 140 3160 1740
rect 3260 140 3660 1740
rect 3760 140 4160 1740
rect 4260 140 4660 1740
rect 4860 140 5260 1740
<< ndiff >>
rect 160 1788 560 1800
rect 160 1754 180 1788
rect 540 1754 560 1788
rect 160 1740 560 1754
rect 760 1788 1160 1800
rect 760 1754 780 1788
rect 1140 1754 1160 1788
rect 760 1740 1160 1754
rect 1260 1788 1660 1800
rect 1260 1754 1280 1788
rect 1640 1754 1660 1788
rect 1260 1740 1660 1754
rect 1760 1788 2160 1800
rect 1760 1754 1780 1788
rect 2140 1754 2160 1788
rect 1760 1740 2160 1754
rect 2260 1788 2660 1800
rect 2260 1754 2280 1788
rect 2640 1754 2660 1788
rect 2260 1740 2660 1754
rect 2760 1788 3160 1800
rect 2760 1754 2780 1788
rect 3140 1754 3160 1788
rect 2760 1740 3160 1754
rect 3260 1788 3660 1800
rect 3260 1754 3280 1788
rect 3640 1754 3660 1788
rect 3260 1740 3660 1754
rect 3760 1788 4160 1800
rect 3760 1754 3780 1788
rect 4140 1754 4160 1788
rect 3760 1740 4160 1754
rect 4260 1788 4660 1800
rect 4260 1754 4280 1788
rect 4640 1754 4660 1788
rect 4260 1740 4660 1754
rect 4860 1788 5260 1800
rect 4860 1754 4880 1788
rect 5240 1754 5260 1788
rect 4860 1740 5260 1754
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
<< ndiffc >>
rect 180 1754 540 1788
rect 780 1754 1140 1788
rect 1280 1754 1640 1788
rect 1780 1754 2140 1788
rect 2280 1754 2640 1788
rect 2780 1754 3140 1788
rect 3280 1754 3640 1788
rect 3780 1754 4140 1788
rect 4280 1754 4640 1788
rect 4880 1754 5240 1788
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
rect 60 1720 160 1740
rect 60 180 76 1720
rect 110 180 160 1720
rect 60 140 160 180
rect 560 140 586 1740
rect 660 1720 760 1740
rect 660 180 676 1720
rect 710 180 760 1720
rect 660 140 760 180
rect 1160 140 1260 1740
rect 1660 140 1760 1740
rect 2160 140 2260 1740
rect 2660 140 2760 1740
rect 3160 140 3260 1740
rect 3660 140 3760 1740
rect 4160 140 4260 1740
rect 4660 1720 4760 1740
rect 4660 180 4710 1720
rect 4744 180 4760 1720
rect 4660 140 4760 180
rect 4834 140 4860 1740
rect 5260 1720 5360 1740
rect 5260 180 5310 1720
rect 5344 180 5360 1720
rect 5260 140 5360 180
<< polycont >>
rect 76 180 110 1720
rect 676 180 710 1720
rect 4710 180 4744 1720
rect 5310 180 5344 1720
<< locali >>
rect 164 1754 180 1788
rect 540 1754 556 1788
rect 764 1754 780 1788
rect 1140 1754 1156 1788
rect 1264 1754 1280 1788
rect 1640 1754 1656 1788
rect 1764 1754 1780 1788
rect 2140 1754 2156 1788
rect 2264 1754 2280 1788
rect 2640 1754 2656 1788
rect 2764 1754 2780 1788
rect 3140 1754 3156 1788
rect 3264 1754 3280 1788
rect 3640 1754 3656 1788
rect 3764 1754 3780 1788
rect 4140 1754 4156 1788
rect 4264 1754 4280 1788
rect 4640 1754 4656 1788
rect 4864 1754 4880 1788
rect 5240 1754 5256 1788
rect 76 1720 110 1736
rect 76 164 110 180
rect 676 1720 710 1736
rect 676 164 710 180
rect 4710 1720 4744 1736
rect 4710 164 4744 180
rect 5310 1720 5344 1736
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
rect 180 1754 540 1788
rect 780 1754 1140 1788
rect 1280 1754 1640 1788
rect 1780 1754 2140 1788
rect 2280 1754 2640 1788
rect 2780 1754 3140 1788
rect 3280 1754 3640 1788
rect 3780 1754 4140 1788
rect 4280 1754 4640 1788
rect 4880 1754 5240 1788
rect 76 180 110 1720
rect 676 180 710 1720
rect 4710 180 4744 1720
rect 5310 180 5344 1720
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
rect 664 1976 722 2160
rect 930 1976 990 2160
rect 1430 2116 1490 2160
rect 1930 2116 1990 2160
rect 1428 2064 1434 2116
rect 1486 2064 1492 2116
rect 1928 2064 1934 2116
rect 1986 2064 1992 2116
rect 661 1924 667 1976
rect 719 1924 725 1976
rect 928 1924 934 1976
rect 986 1924 992 1976
rect 64 1788 552 1794
rect 64 1754 180 1788
rect 540 1754 552 1788
rect 64 1748 552 1754
rect 64 1720 122 1748
rect 64 180 76 1720
rect 110 180 122 1720
rect 64 132 122 180
rect 664 1720 722 1924
rect 930 1794 990 1924
rect 1430 1794 1490 2064
rect 1930 1794 1990 2064
rect 2430 1976 2490 2160
rect 2930 1976 2990 2160
rect 3430 2116 3490 2160
rect 3930 2116 3990 2160
rect 3428 2064 3434 2116
rect 3486 2064 3492 2116
rect 3928 2064 3934 2116
rect 3986 2064 3992 2116
rect 2428 1924 2434 1976
rect 2486 1924 2492 1976
rect 2928 1924 2934 1976
rect 2986 1924 2992 1976
rect 2430 1794 2490 1924
rect 2930 1794 2990 1924
rect 3430 1794 3490 2064
rect 3930 1794 3990 2064
rect 4430 1976 4490 2160
rect 4698 1976 4756 2160
rect 4428 1924 4434 1976
rect 4486 1924 4492 1976
rect 4695 1924 4701 1976
rect 4753 1924 4759 1976
rect 4430 1794 4490 1924
rect 768 1788 1152 1794
rect 768 1754 780 1788
rect 1140 1754 1152 1788
rect 768 1748 1152 1754
rect 1268 1788 1652 1794
rect 1268 1754 1280 1788
rect 1640 1754 1652 1788
rect 1268 1748 1652 1754
rect 1768 1788 2152 1794
rect 1768 1754 1780 1788
rect 2140 1754 2152 1788
rect 1768 1748 2152 1754
rect 2268 1788 2652 1794
rect 2268 1754 2280 1788
rect 2640 1754 2652 1788
rect 2268 1748 2652 1754
rect 2768 1788 3152 1794
rect 2768 1754 2780 1788
rect 3140 1754 3152 1788
rect 2768 1748 3152 1754
rect 3268 1788 3652 1794
rect 3268 1754 3280 1788
rect 3640 1754 3652 1788
rect 3268 1748 3652 1754
rect 3768 1788 4152 1794
rect 3768 1754 3780 1788
rect 4140 1754 4152 1788
rect 3768 1748 4152 1754
rect 4268 1788 4652 1794
rect 4268 1754 4280 1788
rect 4640 1754 4652 1788
rect 4268 1748 4652 1754
rect 664 180 676 1720
rect 710 180 722 1720
rect 664 168 722 180
rect 4698 1720 4756 1924
rect 4868 1788 5356 1794
rect 4868 1754 4880 1788
rect 5240 1754 5356 1788
rect 4868 1748 5356 1754
rect 4698 180 4710 1720
rect 4744 180 4756 1720
rect 4698 168 4756 180
rect 5298 1720 5356 1748
rect 5298 180 5310 1720
rect 5344 180 5356 1720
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
rect 1434 2064 1486 2116
rect 1934 2064 1986 2116
rect 667 1924 719 1976
rect 934 1924 986 1976
rect 3434 2064 3486 2116
rect 3934 2064 3986 2116
rect 2434 1924 2486 1976
rect 2934 1924 2986 1976
rect 4434 1924 4486 1976
rect 4701 1924 4753 1976
<< metal2 >>
rect 1434 2120 1486 2122
rect 1934 2120 1986 2122
rect 3434 2120 3486 2122
rect 3934 2120 3986 2122
rect 640 2116 4780 2120
rect 640 2064 1434 2116
rect 1486 2064 1934 2116
rect 1986 2064 3434 2116
rect 3486 2064 3934 2116
rect 3986 2064 4780 2116
rect 640 2060 4780 2064
rect 1434 2058 1486 2060
rect 1934 2058 1986 2060
rect 3434 2058 3486 2060
rect 3934 2058 3986 2060
rect 667 1980 719 1982
rect 934 1980 986 1982
rect 2434 1980 2486 1982
rect 2934 1980 2986 1982
rect 4434 1980 4486 1982
rect 4701 1980 4753 1982
rect 640 1976 4780 1980
rect 640 1924 667 1976
rect 719 1924 934 1976
rect 986 1924 2434 1976
rect 2486 1924 2934 1976
rect 2986 1924 4434 1976
rect 4486 1924 4701 1976
rect 4753 1924 4780 1976
rect 640 1920 4780 1924
rect 667 1918 719 1920
rect 934 1918 986 1920
rect 2434 1918 2486 1920
rect 2934 1918 2986 1920
rect 4434 1918 4486 1920
rect 4701 1918 4753 1920
<< labels >>
rlabel metal1 0 0 5420 132 0 VSS
port 1 nsew
rlabel metal2 640 1920 4780 1980 0 IN
port 2 nsew
rlabel metal2 640 2060 4780 2120 0 OUT
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 5420 2240
string generator leaves/current_mirror_n.tcl
<< end >>
