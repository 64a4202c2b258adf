magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 91 68 141 152
rect 323 68 373 152
rect 787 68 837 152
rect 1019 68 1069 152
rect 1251 68 1301 152
rect 1483 68 1533 152
rect 1715 68 1765 152
rect 2411 68 2461 152
rect 2643 68 2693 152
rect 2875 68 2925 152
rect 3339 68 3389 152
rect 3571 68 3621 152
rect 3803 68 3853 152
rect 4035 68 4085 152
rect 4499 68 4549 152
<< ndiff >>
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
rect 3286 127 3339 152
rect 3286 93 3294 127
rect 3328 93 3339 127
rect 3286 68 3339 93
rect 3389 127 3442 152
rect 3389 93 3400 127
rect 3434 93 3442 127
rect 3389 68 3442 93
rect 3518 127 3571 152
rect 3518 93 3526 127
rect 3560 93 3571 127
rect 3518 68 3571 93
rect 3621 127 3674 152
rect 3621 93 3632 127
rect 3666 93 3674 127
rect 3621 68 3674 93
rect 3750 127 3803 152
rect 3750 93 3758 127
rect 3792 93 3803 127
rect 3750 68 3803 93
rect 3853 127 3906 152
rect 3853 93 3864 127
rect 3898 93 3906 127
rect 3853 68 3906 93
rect 3982 127 4035 152
rect 3982 93 3990 127
rect 4024 93 4035 127
rect 3982 68 4035 93
rect 4085 127 4138 152
rect 4085 93 4096 127
rect 4130 93 4138 127
rect 4085 68 4138 93
rect 4446 127 4499 152
rect 4446 93 4454 127
rect 4488 93 4499 127
rect 4446 68 4499 93
rect 4549 127 4602 152
rect 4549 93 4560 127
rect 4594 93 4602 127
rect 4549 68 4602 93
<< ndiffc >>
rect 46 93 80 127
rect 152 93 186 127
rect 278 93 312 127
rect 384 93 418 127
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
rect 2366 93 2400 127
rect 2472 93 2506 127
rect 2598 93 2632 127
rect 2704 93 2738 127
rect 2830 93 2864 127
rect 2936 93 2970 127
rect 3294 93 3328 127
rect 3400 93 3434 127
rect 3526 93 3560 127
rect 3632 93 3666 127
rect 3758 93 3792 127
rect 3864 93 3898 127
rect 3990 93 4024 127
rect 4096 93 4130 127
rect 4454 93 4488 127
rect 4560 93 4594 127
<< poly >>
rect 24 234 141 244
rect 24 200 40 234
rect 74 200 141 234
rect 24 190 141 200
rect 256 234 373 244
rect 256 200 272 234
rect 306 200 373 234
rect 256 190 373 200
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
rect 3272 234 3389 244
rect 3272 200 3288 234
rect 3322 200 3389 234
rect 3272 190 3389 200
rect 3504 234 3621 244
rect 3504 200 3520 234
rect 3554 200 3621 234
rect 3504 190 3621 200
rect 3736 234 3853 244
rect 3736 200 3752 234
rect 3786 200 3853 234
rect 3736 190 3853 200
rect 3968 234 4085 244
rect 3968 200 3984 234
rect 4018 200 4085 234
rect 3968 190 4085 200
rect 4432 234 4549 244
rect 4432 200 4448 234
rect 4482 200 4549 234
rect 4432 190 4549 200
rect 91 152 141 190
rect 323 152 373 190
rect 787 152 837 190
rect 1019 152 1069 190
rect 1251 152 1301 190
rect 1483 152 1533 190
rect 1715 152 1765 190
rect 2411 152 2461 190
rect 2643 152 2693 190
rect 2875 152 2925 190
rect 3339 152 3389 190
rect 3571 152 3621 190
rect 3803 152 3853 190
rect 4035 152 4085 190
rect 4499 152 4549 190
rect 91 42 141 68
rect 323 42 373 68
rect 787 42 837 68
rect 1019 42 1069 68
rect 1251 42 1301 68
rect 1483 42 1533 68
rect 1715 42 1765 68
rect 2411 42 2461 68
rect 2643 42 2693 68
rect 2875 42 2925 68
rect 3339 42 3389 68
rect 3571 42 3621 68
rect 3803 42 3853 68
rect 4035 42 4085 68
rect 4499 42 4549 68
<< polycont >>
rect 40 200 74 234
rect 272 200 306 234
rect 736 200 770 234
rect 968 200 1002 234
rect 1200 200 1234 234
rect 1432 200 1466 234
rect 1664 200 1698 234
rect 2360 200 2394 234
rect 2592 200 2626 234
rect 2824 200 2858 234
rect 3288 200 3322 234
rect 3520 200 3554 234
rect 3752 200 3786 234
rect 3984 200 4018 234
rect 4448 200 4482 234
<< locali >>
rect 384 290 770 324
rect 40 234 74 250
rect 40 184 74 200
rect 272 234 306 250
rect 272 184 306 200
rect 46 127 80 143
rect 46 77 80 93
rect 152 127 186 143
rect 278 127 312 143
rect 186 93 278 127
rect 152 77 186 93
rect 278 77 312 93
rect 384 127 418 290
rect 736 250 770 290
rect 1776 290 2858 324
rect 736 234 1466 250
rect 770 200 968 234
rect 1002 200 1200 234
rect 1234 200 1432 234
rect 736 184 1466 200
rect 1544 234 1698 250
rect 1544 200 1664 234
rect 1544 184 1698 200
rect 384 77 418 93
rect 742 127 776 143
rect 742 77 776 93
rect 848 127 882 143
rect 848 77 882 93
rect 974 127 1008 143
rect 974 77 1008 93
rect 1080 127 1114 143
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
rect 1776 127 1810 290
rect 2360 234 2394 250
rect 2360 184 2394 200
rect 2472 234 2626 250
rect 2472 200 2592 234
rect 2472 184 2626 200
rect 2824 234 2858 290
rect 2824 184 2858 200
rect 2936 290 3322 324
rect 1776 77 1810 93
rect 2366 127 2400 143
rect 2366 77 2400 93
rect 2472 127 2506 184
rect 2472 77 2506 93
rect 2598 127 2632 143
rect 2598 77 2632 93
rect 2704 127 2738 143
rect 2830 127 2864 143
rect 2738 93 2830 127
rect 2704 77 2738 93
rect 2830 77 2864 93
rect 2936 127 2970 290
rect 3288 250 3322 290
rect 4096 290 4482 324
rect 3288 234 4018 250
rect 3322 200 3520 234
rect 3554 200 3752 234
rect 3786 200 3984 234
rect 3288 184 4018 200
rect 2936 77 2970 93
rect 3294 127 3328 143
rect 3294 77 3328 93
rect 3400 127 3434 143
rect 3400 77 3434 93
rect 3526 127 3560 143
rect 3526 77 3560 93
rect 3632 127 3666 143
rect 3632 77 3666 93
rect 3758 127 3792 143
rect 3758 77 3792 93
rect 3864 127 3898 143
rect 3864 77 3898 93
rect 3990 127 4024 143
rect 3990 77 4024 93
rect 4096 127 4130 290
rect 4448 234 4482 290
rect 4448 184 4482 200
rect 4096 77 4130 93
rect 4454 127 4488 143
rect 4454 77 4488 93
rect 4560 127 4594 143
rect 4560 77 4594 93
<< viali >>
rect 40 200 74 234
rect 272 200 306 234
rect 46 93 80 127
rect 384 93 418 127
rect 742 93 776 127
rect 848 93 882 127
rect 974 93 1008 127
rect 1080 93 1114 127
rect 1206 93 1240 127
rect 1312 93 1346 127
rect 1438 93 1472 127
rect 1544 93 1578 127
rect 1670 93 1704 127
rect 2360 200 2394 234
rect 1776 93 1810 127
rect 2366 93 2400 127
rect 2472 93 2506 127
rect 2598 93 2632 127
rect 2936 93 2970 127
rect 3294 93 3328 127
rect 3400 93 3434 127
rect 3526 93 3560 127
rect 3632 93 3666 127
rect 3758 93 3792 127
rect 3864 93 3898 127
rect 3990 93 4024 127
rect 4096 93 4130 127
rect 4454 93 4488 127
rect 4560 93 4594 127
<< metal1 >>
rect 28 243 118 254
rect 28 234 47 243
rect 28 200 40 234
rect 28 191 47 200
rect 99 191 118 243
rect 28 180 118 191
rect 260 243 350 254
rect 260 234 279 243
rect 260 200 272 234
rect 260 191 279 200
rect 331 191 350 243
rect 260 180 350 191
rect 40 127 86 139
rect 40 93 46 127
rect 80 93 86 127
rect 40 52 86 93
rect 378 127 424 340
rect 842 288 1120 340
rect 378 93 384 127
rect 418 93 424 127
rect 378 81 424 93
rect 736 127 782 139
rect 736 93 742 127
rect 776 93 782 127
rect 736 52 782 93
rect 842 127 888 288
rect 842 93 848 127
rect 882 93 888 127
rect 842 81 888 93
rect 968 127 1014 139
rect 968 93 974 127
rect 1008 93 1014 127
rect 968 52 1014 93
rect 1074 127 1120 288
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
rect 2339 288 2403 340
rect 2348 254 2394 288
rect 2348 243 2438 254
rect 2348 234 2367 243
rect 2348 200 2360 234
rect 2348 191 2367 200
rect 2419 191 2438 243
rect 2348 180 2438 191
rect 1770 93 1776 127
rect 1810 93 1816 127
rect 1770 81 1816 93
rect 2360 127 2406 139
rect 2360 93 2366 127
rect 2400 93 2406 127
rect 2360 52 2406 93
rect 2466 127 2512 340
rect 2466 93 2472 127
rect 2506 93 2512 127
rect 2466 81 2512 93
rect 2592 127 2638 139
rect 2592 93 2598 127
rect 2632 93 2638 127
rect 2592 52 2638 93
rect 2930 127 2976 340
rect 3394 288 3672 340
rect 2930 93 2936 127
rect 2970 93 2976 127
rect 2930 81 2976 93
rect 3288 127 3334 139
rect 3288 93 3294 127
rect 3328 93 3334 127
rect 3288 52 3334 93
rect 3394 127 3440 288
rect 3394 93 3400 127
rect 3434 93 3440 127
rect 3394 81 3440 93
rect 3520 127 3566 139
rect 3520 93 3526 127
rect 3560 93 3566 127
rect 3520 52 3566 93
rect 3626 127 3672 288
rect 3858 288 4136 340
rect 4545 288 4551 340
rect 4603 288 4609 340
rect 3626 93 3632 127
rect 3666 93 3672 127
rect 3626 81 3672 93
rect 3752 127 3798 139
rect 3752 93 3758 127
rect 3792 93 3798 127
rect 3752 52 3798 93
rect 3858 127 3904 288
rect 3858 93 3864 127
rect 3898 93 3904 127
rect 3858 81 3904 93
rect 3984 127 4030 139
rect 3984 93 3990 127
rect 4024 93 4030 127
rect 3984 52 4030 93
rect 4090 127 4136 288
rect 4090 93 4096 127
rect 4130 93 4136 127
rect 4090 81 4136 93
rect 4448 127 4494 139
rect 4448 93 4454 127
rect 4488 93 4494 127
rect 4448 52 4494 93
rect 4554 127 4600 288
rect 4554 93 4560 127
rect 4594 93 4600 127
rect 4554 81 4600 93
rect 0 0 4872 52
<< via1 >>
rect 47 234 99 243
rect 47 200 74 234
rect 74 200 99 234
rect 47 191 99 200
rect 279 234 331 243
rect 279 200 306 234
rect 306 200 331 234
rect 279 191 331 200
rect 2367 234 2419 243
rect 2367 200 2394 234
rect 2394 200 2419 234
rect 2367 191 2419 200
rect 4551 288 4603 340
<< metal2 >>
rect 4551 340 4603 346
rect 4551 282 4603 288
rect 47 243 99 249
rect 47 185 99 191
rect 279 243 331 249
rect 279 185 331 191
rect 2367 243 2419 249
rect 2367 185 2419 191
rect 59 88 87 185
rect 291 156 319 185
rect 2379 156 2407 185
rect 291 128 2407 156
rect 4563 88 4591 282
rect 59 60 4591 88
<< labels >>
rlabel metal1 0 0 4872 52 0 VSS
port 1 nsew
rlabel metal1 2339 288 2403 340 0 CLK
port 2 nsew
rlabel metal1 378 288 424 340 0 A1
port 3 nsew
rlabel metal1 842 288 888 340 0 P1S
port 4 nsew
rlabel metal1 1306 288 1352 340 0 P1
port 5 nsew
rlabel metal1 1770 288 1816 340 0 P1B
port 6 nsew
rlabel metal1 2466 288 2512 340 0 CLKB
port 7 nsew
rlabel metal1 2930 288 2976 340 0 A2
port 8 nsew
rlabel metal1 3394 288 3440 340 0 P2S
port 9 nsew
rlabel metal1 3858 288 3904 340 0 P2
port 10 nsew
rlabel via1 4554 288 4600 340 0 P2B
port 11 nsew
<< properties >>
string FIXED_BBOX 0 0 4872 470
string generator leaves/nonoverlap_n.tcl
<< end >>
