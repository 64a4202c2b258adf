magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 3016 564
<< pmos >>
rect 91 68 141 152
rect 323 68 373 152
rect 555 68 605 152
rect 787 68 837 152
rect 1019 68 1069 152
rect 1251 68 1301 152
rect 1483 68 1533 152
rect 1715 68 1765 152
rect 1947 68 1997 152
rect 2179 68 2229 152
rect 2411 68 2461 152
rect 2643 68 2693 152
rect 2875 68 2925 152
<< pdiff >>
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
rect 1894 127 1947 152
rect 1894 93 1902 127
rect 1936 93 1947 127
rect 1894 68 1947 93
rect 1997 127 2050 152
rect 1997 93 2008 127
rect 2042 93 2050 127
rect 1997 68 2050 93
rect 2126 127 2179 152
rect 2126 93 2134 127
rect 2168 93 2179 127
rect 2126 68 2179 93
rect 2229 127 2282 152
rect 2229 93 2240 127
rect 2274 93 2282 127
rect 2229 68 2282 93
rect 2358 127 2411 152
rect 2358 93 2366 127
rect 2400 93 2411 127
rect 2358 68 2411 93
rect 2461 127 2514 152
rect 2461 93 2472 127
rect 2506 93 2514 127
rect 2461 68 2514 93
rect 2590 127 2643 152
rect 2590 93 2598 127
rect 2632 93 2643 127
rect 2590 68 2643 93
rect 2693 127 2746 152
rect 2693 93 2704 127
rect 2738 93 2746 127
rect 2693 68 2746 93
rect 2822 127 2875 152
rect 2822 93 2830 127
rect 2864 93 2875 127
rect 2822 68 2875 93
rect 2925 127 2978 152
rect 2925 93 2936 127
rect 2970 93 2978 127
rect 2925 68 2978 93
<< pdiffc >>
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
rect 1902 93 1936 127
rect 2008 93 2042 127
rect 2134 93 2168 127
rect 2240 93 2274 127
rect 2366 93 2400 127
rect 2472 93 2506 127
rect 2598 93 2632 127
rect 2704 93 2738 127
rect 2830 93 2864 127
rect 2936 93 2970 127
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
rect 1880 234 1997 244
rect 1880 200 1896 234
rect 1930 200 1997 234
rect 1880 190 1997 200
rect 2112 234 2229 244
rect 2112 200 2128 234
rect 2162 200 2229 234
rect 2112 190 2229 200
rect 2344 234 2461 244
rect 2344 200 2360 234
rect 2394 200 2461 234
rect 2344 190 2461 200
rect 2576 234 2693 244
rect 2576 200 2592 234
rect 2626 200 2693 234
rect 2576 190 2693 200
rect 2808 234 2925 244
rect 2808 200 2824 234
rect 2858 200 2925 234
rect 2808 190 2925 200
rect 91 152 141 190
rect 323 152 373 190
rect 555 152 605 190
rect 787 152 837 190
rect 1019 152 1069 190
rect 1251 152 1301 190
rect 1483 152 1533 190
rect 1715 152 1765 190
rect 1947 152 1997 190
rect 2179 152 2229 190
rect 2411 152 2461 190
rect 2643 152 2693 190
rect 2875 152 2925 190
rect 91 42 141 68
rect 323 42 373 68
rect 555 42 605 68
rect 787 42 837 68
rect 1019 42 1069 68
rect 1251 42 1301 68
rect 1483 42 1533 68
rect 1715 42 1765 68
rect 1947 42 1997 68
rect 2179 42 2229 68
rect 2411 42 2461 68
rect 2643 42 2693 68
rect 2875 42 2925 68
<< polycont >>
rect 40 200 74 234
rect 272 200 306 234
rect 504 200 538 234
rect 736 200 770 234
rect 968 200 1002 234
rect 1200 200 1234 234
rect 1432 200 1466 234
rect 1664 200 1698 234
rect 1896 200 1930 234
rect 2128 200 2162 234
rect 2360 200 2394 234
rect 2592 200 2626 234
rect 2824 200 2858 234
<< locali >>
rect 848 290 1466 324
rect 40 234 74 250
rect 40 184 74 200
rect 152 234 306 250
rect 152 200 272 234
rect 152 184 306 200
rect 384 234 538 250
rect 384 200 504 234
rect 384 184 538 200
rect 616 234 770 250
rect 616 200 736 234
rect 616 184 770 200
rect 46 127 80 143
rect 46 77 80 93
rect 152 127 186 184
rect 152 77 186 93
rect 278 127 312 143
rect 278 77 312 93
rect 384 127 418 184
rect 384 77 418 93
rect 510 127 544 143
rect 510 77 544 93
rect 616 127 650 184
rect 616 77 650 93
rect 742 127 776 143
rect 742 77 776 93
rect 848 127 882 290
rect 968 234 1002 250
rect 968 184 1002 200
rect 1080 234 1234 250
rect 1080 200 1200 234
rect 1080 184 1234 200
rect 1432 234 1466 290
rect 2472 290 2858 324
rect 1432 184 1466 200
rect 1544 234 1698 250
rect 1544 200 1664 234
rect 1544 184 1698 200
rect 1776 234 1930 250
rect 1776 200 1896 234
rect 1776 184 1930 200
rect 2008 234 2162 250
rect 2008 200 2128 234
rect 2008 184 2162 200
rect 2240 234 2394 250
rect 2240 200 2360 234
rect 2240 184 2394 200
rect 848 77 882 93
rect 974 127 1008 143
rect 974 77 1008 93
rect 1080 127 1114 184
rect 1080 77 1114 93
rect 1206 127 1240 143
rect 1206 77 1240 93
rect 1312 127 1346 143
rect 1312 77 1346 93
rect 1438 127 1472 143
rect 1438 77 1472 93
rect 1544 127 1578 184
rect 1544 77 1578 93
rect 1670 127 1704 143
rect 1670 77 1704 93
rect 1776 127 1810 184
rect 1776 77 1810 93
rect 1902 127 1936 143
rect 1902 77 1936 93
rect 2008 127 2042 184
rect 2008 77 2042 93
rect 2134 127 2168 143
rect 2134 77 2168 93
rect 2240 127 2274 184
rect 2240 77 2274 93
rect 2366 127 2400 143
rect 2366 77 2400 93
rect 2472 127 2506 290
rect 2592 234 2626 250
rect 2592 184 2626 200
rect 2824 234 2858 290
rect 2824 184 2858 200
rect 2472 77 2506 93
rect 2598 127 2632 143
rect 2598 77 2632 93
rect 2704 127 2738 143
rect 2704 77 2738 93
rect 2830 127 2864 143
rect 2830 77 2864 93
rect 2936 127 2970 143
rect 2936 77 2970 93
<< viali >>
rect 40 200 74 234
rect 46 93 80 127
rect 152 93 186 127
rect 278 93 312 127
rect 384 93 418 127
rect 510 93 544 127
rect 616 93 650 127
rect 742 93 776 127
rect 968 200 1002 234
rect 848 93 882 127
rect 974 93 1008 127
rect 1080 93 1114 127
rect 1206 93 1240 127
rect 1312 93 1346 127
rect 1438 93 1472 127
rect 1544 93 1578 127
rect 1670 93 1704 127
rect 1776 93 1810 127
rect 1902 93 1936 127
rect 2008 93 2042 127
rect 2134 93 2168 127
rect 2240 93 2274 127
rect 2366 93 2400 127
rect 2592 200 2626 234
rect 2472 93 2506 127
rect 2598 93 2632 127
rect 2704 93 2738 127
rect 2830 93 2864 127
rect 2936 93 2970 127
<< metal1 >>
rect 28 243 118 254
rect 28 234 47 243
rect 28 200 40 234
rect 28 191 47 200
rect 99 191 118 243
rect 28 180 118 191
rect 40 127 86 139
rect 40 93 46 127
rect 80 93 86 127
rect 40 52 86 93
rect 146 127 192 340
rect 146 93 152 127
rect 186 93 192 127
rect 146 81 192 93
rect 272 127 318 139
rect 272 93 278 127
rect 312 93 318 127
rect 272 52 318 93
rect 378 127 424 340
rect 378 93 384 127
rect 418 93 424 127
rect 378 81 424 93
rect 504 127 550 139
rect 504 93 510 127
rect 544 93 550 127
rect 504 52 550 93
rect 610 127 656 340
rect 610 93 616 127
rect 650 93 656 127
rect 610 81 656 93
rect 736 127 782 139
rect 736 93 742 127
rect 776 93 782 127
rect 736 52 782 93
rect 842 127 888 340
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
rect 1074 127 1120 340
rect 1306 288 1584 340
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
rect 1538 127 1584 288
rect 1538 93 1544 127
rect 1578 93 1584 127
rect 1538 81 1584 93
rect 1664 127 1710 139
rect 1664 93 1670 127
rect 1704 93 1710 127
rect 1664 52 1710 93
rect 1770 127 1816 340
rect 1770 93 1776 127
rect 1810 93 1816 127
rect 1770 81 1816 93
rect 1896 127 1942 139
rect 1896 93 1902 127
rect 1936 93 1942 127
rect 1896 52 1942 93
rect 2002 127 2048 340
rect 2002 93 2008 127
rect 2042 93 2048 127
rect 2002 81 2048 93
rect 2128 127 2174 139
rect 2128 93 2134 127
rect 2168 93 2174 127
rect 2128 52 2174 93
rect 2234 127 2280 340
rect 2234 93 2240 127
rect 2274 93 2280 127
rect 2234 81 2280 93
rect 2360 127 2406 139
rect 2360 93 2366 127
rect 2400 93 2406 127
rect 2360 52 2406 93
rect 2466 127 2512 340
rect 2571 288 2635 340
rect 2698 288 2927 340
rect 2979 288 2985 340
rect 2580 254 2626 288
rect 2580 243 2670 254
rect 2580 234 2599 243
rect 2580 200 2592 234
rect 2580 191 2599 200
rect 2651 191 2670 243
rect 2580 180 2670 191
rect 2466 93 2472 127
rect 2506 93 2512 127
rect 2466 81 2512 93
rect 2592 127 2638 139
rect 2592 93 2598 127
rect 2632 93 2638 127
rect 2592 52 2638 93
rect 2698 127 2744 288
rect 2698 93 2704 127
rect 2738 93 2744 127
rect 2698 81 2744 93
rect 2824 127 2870 139
rect 2824 93 2830 127
rect 2864 93 2870 127
rect 2824 52 2870 93
rect 2930 127 2976 288
rect 2930 93 2936 127
rect 2970 93 2976 127
rect 2930 81 2976 93
rect 0 0 3016 52
<< via1 >>
rect 47 234 99 243
rect 47 200 74 234
rect 74 200 99 234
rect 47 191 99 200
rect 975 234 1027 243
rect 975 200 1002 234
rect 1002 200 1027 234
rect 975 191 1027 200
rect 2927 288 2979 340
rect 2599 234 2651 243
rect 2599 200 2626 234
rect 2626 200 2651 234
rect 2599 191 2651 200
<< metal2 >>
rect 59 524 2967 552
rect 59 249 87 524
rect 987 448 2639 476
rect 987 249 1015 448
rect 2611 249 2639 448
rect 2939 346 2967 524
rect 2927 340 2979 346
rect 2927 282 2979 288
rect 47 243 99 249
rect 47 185 99 191
rect 975 243 1027 249
rect 975 185 1027 191
rect 2599 243 2651 249
rect 2599 185 2651 191
<< labels >>
rlabel metal1 0 0 3016 52 0 VBB
port 1 nsew
rlabel metal1 2571 288 2635 340 0 CLK
port 2 nsew
rlabel metal1 146 288 192 340 0 P1
port 3 nsew
rlabel metal1 378 288 424 340 0 P1B
port 4 nsew
rlabel metal1 610 288 656 340 0 D1
port 5 nsew
rlabel metal1 842 288 888 340 0 F1
port 6 nsew
rlabel metal1 1074 288 1120 340 0 CLKB
port 7 nsew
rlabel metal1 1538 288 1584 340 0 A2
port 8 nsew
rlabel metal1 1770 288 1816 340 0 P2
port 9 nsew
rlabel metal1 2002 288 2048 340 0 P2B
port 10 nsew
rlabel metal1 2234 288 2280 340 0 D2
port 11 nsew
rlabel metal1 2466 288 2512 340 0 F2
port 12 nsew
rlabel via1 2930 288 2976 340 0 A1
port 13 nsew
<< properties >>
string FIXED_BBOX 0 0 3016 564
string generator leaves/nonoverlap_p.tcl
<< end >>
