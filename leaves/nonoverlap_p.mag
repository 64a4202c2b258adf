magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 4872 680
<< pmos >>
rect 91 68 141 268
rect 323 68 373 268
rect 555 68 605 268
rect 787 68 837 268
rect 1019 68 1069 268
rect 1251 68 1301 268
rect 1483 68 1533 268
rect 1715 68 1765 268
rect 1947 68 1997 268
rect 2179 68 2229 268
rect 2411 68 2461 268
rect 2643 68 2693 268
rect 2875 68 2925 268
rect 3107 68 3157 268
rect 3339 68 3389 268
rect 3571 68 3621 268
rect 3803 68 3853 268
rect 4035 68 4085 268
rect 4267 68 4317 268
rect 4499 68 4549 268
rect 4731 68 4781 268
<< pdiff >>
rect 38 211 91 268
rect 38 177 46 211
rect 80 177 91 211
rect 38 127 91 177
rect 38 93 46 127
rect 80 93 91 127
rect 38 68 91 93
rect 141 211 194 268
rect 141 177 152 211
rect 186 177 194 211
rect 141 127 194 177
rect 141 93 152 127
rect 186 93 194 127
rect 141 68 194 93
rect 270 211 323 268
rect 270 177 278 211
rect 312 177 323 211
rect 270 127 323 177
rect 270 93 278 127
rect 312 93 323 127
rect 270 68 323 93
rect 373 211 426 268
rect 373 177 384 211
rect 418 177 426 211
rect 373 127 426 177
rect 373 93 384 127
rect 418 93 426 127
rect 373 68 426 93
rect 502 211 555 268
rect 502 177 510 211
rect 544 177 555 211
rect 502 127 555 177
rect 502 93 510 127
rect 544 93 555 127
rect 502 68 555 93
rect 605 211 658 268
rect 605 177 616 211
rect 650 177 658 211
rect 605 127 658 177
rect 605 93 616 127
rect 650 93 658 127
rect 605 68 658 93
rect 734 211 787 268
rect 734 177 742 211
rect 776 177 787 211
rect 734 127 787 177
rect 734 93 742 127
rect 776 93 787 127
rect 734 68 787 93
rect 837 211 890 268
rect 837 177 848 211
rect 882 177 890 211
rect 837 127 890 177
rect 837 93 848 127
rect 882 93 890 127
rect 837 68 890 93
rect 966 211 1019 268
rect 966 177 974 211
rect 1008 177 1019 211
rect 966 127 1019 177
rect 966 93 974 127
rect 1008 93 1019 127
rect 966 68 1019 93
rect 1069 211 1122 268
rect 1069 177 1080 211
rect 1114 177 1122 211
rect 1069 127 1122 177
rect 1069 93 1080 127
rect 1114 93 1122 127
rect 1069 68 1122 93
rect 1198 211 1251 268
rect 1198 177 1206 211
rect 1240 177 1251 211
rect 1198 127 1251 177
rect 1198 93 1206 127
rect 1240 93 1251 127
rect 1198 68 1251 93
rect 1301 211 1354 268
rect 1301 177 1312 211
rect 1346 177 1354 211
rect 1301 127 1354 177
rect 1301 93 1312 127
rect 1346 93 1354 127
rect 1301 68 1354 93
rect 1430 211 1483 268
rect 1430 177 1438 211
rect 1472 177 1483 211
rect 1430 127 1483 177
rect 1430 93 1438 127
rect 1472 93 1483 127
rect 1430 68 1483 93
rect 1533 211 1586 268
rect 1533 177 1544 211
rect 1578 177 1586 211
rect 1533 127 1586 177
rect 1533 93 1544 127
rect 1578 93 1586 127
rect 1533 68 1586 93
rect 1662 211 1715 268
rect 1662 177 1670 211
rect 1704 177 1715 211
rect 1662 127 1715 177
rect 1662 93 1670 127
rect 1704 93 1715 127
rect 1662 68 1715 93
rect 1765 211 1818 268
rect 1765 177 1776 211
rect 1810 177 1818 211
rect 1765 127 1818 177
rect 1765 93 1776 127
rect 1810 93 1818 127
rect 1765 68 1818 93
rect 1894 211 1947 268
rect 1894 177 1902 211
rect 1936 177 1947 211
rect 1894 127 1947 177
rect 1894 93 1902 127
rect 1936 93 1947 127
rect 1894 68 1947 93
rect 1997 211 2050 268
rect 1997 177 2008 211
rect 2042 177 2050 211
rect 1997 127 2050 177
rect 1997 93 2008 127
rect 2042 93 2050 127
rect 1997 68 2050 93
rect 2126 211 2179 268
rect 2126 177 2134 211
rect 2168 177 2179 211
rect 2126 127 2179 177
rect 2126 93 2134 127
rect 2168 93 2179 127
rect 2126 68 2179 93
rect 2229 211 2282 268
rect 2229 177 2240 211
rect 2274 177 2282 211
rect 2229 127 2282 177
rect 2229 93 2240 127
rect 2274 93 2282 127
rect 2229 68 2282 93
rect 2358 211 2411 268
rect 2358 177 2366 211
rect 2400 177 2411 211
rect 2358 127 2411 177
rect 2358 93 2366 127
rect 2400 93 2411 127
rect 2358 68 2411 93
rect 2461 211 2514 268
rect 2461 177 2472 211
rect 2506 177 2514 211
rect 2461 127 2514 177
rect 2461 93 2472 127
rect 2506 93 2514 127
rect 2461 68 2514 93
rect 2590 211 2643 268
rect 2590 177 2598 211
rect 2632 177 2643 211
rect 2590 127 2643 177
rect 2590 93 2598 127
rect 2632 93 2643 127
rect 2590 68 2643 93
rect 2693 211 2746 268
rect 2693 177 2704 211
rect 2738 177 2746 211
rect 2693 127 2746 177
rect 2693 93 2704 127
rect 2738 93 2746 127
rect 2693 68 2746 93
rect 2822 211 2875 268
rect 2822 177 2830 211
rect 2864 177 2875 211
rect 2822 127 2875 177
rect 2822 93 2830 127
rect 2864 93 2875 127
rect 2822 68 2875 93
rect 2925 211 2978 268
rect 2925 177 2936 211
rect 2970 177 2978 211
rect 2925 127 2978 177
rect 2925 93 2936 127
rect 2970 93 2978 127
rect 2925 68 2978 93
rect 3054 211 3107 268
rect 3054 177 3062 211
rect 3096 177 3107 211
rect 3054 127 3107 177
rect 3054 93 3062 127
rect 3096 93 3107 127
rect 3054 68 3107 93
rect 3157 211 3210 268
rect 3157 177 3168 211
rect 3202 177 3210 211
rect 3157 127 3210 177
rect 3157 93 3168 127
rect 3202 93 3210 127
rect 3157 68 3210 93
rect 3286 211 3339 268
rect 3286 177 3294 211
rect 3328 177 3339 211
rect 3286 127 3339 177
rect 3286 93 3294 127
rect 3328 93 3339 127
rect 3286 68 3339 93
rect 3389 211 3442 268
rect 3389 177 3400 211
rect 3434 177 3442 211
rect 3389 127 3442 177
rect 3389 93 3400 127
rect 3434 93 3442 127
rect 3389 68 3442 93
rect 3518 211 3571 268
rect 3518 177 3526 211
rect 3560 177 3571 211
rect 3518 127 3571 177
rect 3518 93 3526 127
rect 3560 93 3571 127
rect 3518 68 3571 93
rect 3621 211 3674 268
rect 3621 177 3632 211
rect 3666 177 3674 211
rect 3621 127 3674 177
rect 3621 93 3632 127
rect 3666 93 3674 127
rect 3621 68 3674 93
rect 3750 211 3803 268
rect 3750 177 3758 211
rect 3792 177 3803 211
rect 3750 127 3803 177
rect 3750 93 3758 127
rect 3792 93 3803 127
rect 3750 68 3803 93
rect 3853 211 3906 268
rect 3853 177 3864 211
rect 3898 177 3906 211
rect 3853 127 3906 177
rect 3853 93 3864 127
rect 3898 93 3906 127
rect 3853 68 3906 93
rect 3982 211 4035 268
rect 3982 177 3990 211
rect 4024 177 4035 211
rect 3982 127 4035 177
rect 3982 93 3990 127
rect 4024 93 4035 127
rect 3982 68 4035 93
rect 4085 211 4138 268
rect 4085 177 4096 211
rect 4130 177 4138 211
rect 4085 127 4138 177
rect 4085 93 4096 127
rect 4130 93 4138 127
rect 4085 68 4138 93
rect 4214 211 4267 268
rect 4214 177 4222 211
rect 4256 177 4267 211
rect 4214 127 4267 177
rect 4214 93 4222 127
rect 4256 93 4267 127
rect 4214 68 4267 93
rect 4317 211 4370 268
rect 4317 177 4328 211
rect 4362 177 4370 211
rect 4317 127 4370 177
rect 4317 93 4328 127
rect 4362 93 4370 127
rect 4317 68 4370 93
rect 4446 211 4499 268
rect 4446 177 4454 211
rect 4488 177 4499 211
rect 4446 127 4499 177
rect 4446 93 4454 127
rect 4488 93 4499 127
rect 4446 68 4499 93
rect 4549 211 4602 268
rect 4549 177 4560 211
rect 4594 177 4602 211
rect 4549 127 4602 177
rect 4549 93 4560 127
rect 4594 93 4602 127
rect 4549 68 4602 93
rect 4678 211 4731 268
rect 4678 177 4686 211
rect 4720 177 4731 211
rect 4678 127 4731 177
rect 4678 93 4686 127
rect 4720 93 4731 127
rect 4678 68 4731 93
rect 4781 211 4834 268
rect 4781 177 4792 211
rect 4826 177 4834 211
rect 4781 127 4834 177
rect 4781 93 4792 127
rect 4826 93 4834 127
rect 4781 68 4834 93
<< pdiffc >>
rect 46 177 80 211
rect 46 93 80 127
rect 152 177 186 211
rect 152 93 186 127
rect 278 177 312 211
rect 278 93 312 127
rect 384 177 418 211
rect 384 93 418 127
rect 510 177 544 211
rect 510 93 544 127
rect 616 177 650 211
rect 616 93 650 127
rect 742 177 776 211
rect 742 93 776 127
rect 848 177 882 211
rect 848 93 882 127
rect 974 177 1008 211
rect 974 93 1008 127
rect 1080 177 1114 211
rect 1080 93 1114 127
rect 1206 177 1240 211
rect 1206 93 1240 127
rect 1312 177 1346 211
rect 1312 93 1346 127
rect 1438 177 1472 211
rect 1438 93 1472 127
rect 1544 177 1578 211
rect 1544 93 1578 127
rect 1670 177 1704 211
rect 1670 93 1704 127
rect 1776 177 1810 211
rect 1776 93 1810 127
rect 1902 177 1936 211
rect 1902 93 1936 127
rect 2008 177 2042 211
rect 2008 93 2042 127
rect 2134 177 2168 211
rect 2134 93 2168 127
rect 2240 177 2274 211
rect 2240 93 2274 127
rect 2366 177 2400 211
rect 2366 93 2400 127
rect 2472 177 2506 211
rect 2472 93 2506 127
rect 2598 177 2632 211
rect 2598 93 2632 127
rect 2704 177 2738 211
rect 2704 93 2738 127
rect 2830 177 2864 211
rect 2830 93 2864 127
rect 2936 177 2970 211
rect 2936 93 2970 127
rect 3062 177 3096 211
rect 3062 93 3096 127
rect 3168 177 3202 211
rect 3168 93 3202 127
rect 3294 177 3328 211
rect 3294 93 3328 127
rect 3400 177 3434 211
rect 3400 93 3434 127
rect 3526 177 3560 211
rect 3526 93 3560 127
rect 3632 177 3666 211
rect 3632 93 3666 127
rect 3758 177 3792 211
rect 3758 93 3792 127
rect 3864 177 3898 211
rect 3864 93 3898 127
rect 3990 177 4024 211
rect 3990 93 4024 127
rect 4096 177 4130 211
rect 4096 93 4130 127
rect 4222 177 4256 211
rect 4222 93 4256 127
rect 4328 177 4362 211
rect 4328 93 4362 127
rect 4454 177 4488 211
rect 4454 93 4488 127
rect 4560 177 4594 211
rect 4560 93 4594 127
rect 4686 177 4720 211
rect 4686 93 4720 127
rect 4792 177 4826 211
rect 4792 93 4826 127
<< poly >>
rect 24 350 141 360
rect 24 316 40 350
rect 74 316 141 350
rect 24 306 141 316
rect 256 350 373 360
rect 256 316 272 350
rect 306 316 373 350
rect 256 306 373 316
rect 488 350 605 360
rect 488 316 504 350
rect 538 316 605 350
rect 488 306 605 316
rect 720 350 837 360
rect 720 316 736 350
rect 770 316 837 350
rect 720 306 837 316
rect 952 350 1069 360
rect 952 316 968 350
rect 1002 316 1069 350
rect 952 306 1069 316
rect 1184 350 1301 360
rect 1184 316 1200 350
rect 1234 316 1301 350
rect 1184 306 1301 316
rect 1416 350 1533 360
rect 1416 316 1432 350
rect 1466 316 1533 350
rect 1416 306 1533 316
rect 1648 350 1765 360
rect 1648 316 1664 350
rect 1698 316 1765 350
rect 1648 306 1765 316
rect 1880 350 1997 360
rect 1880 316 1896 350
rect 1930 316 1997 350
rect 1880 306 1997 316
rect 2112 350 2229 360
rect 2112 316 2128 350
rect 2162 316 2229 350
rect 2112 306 2229 316
rect 2344 350 2461 360
rect 2344 316 2360 350
rect 2394 316 2461 350
rect 2344 306 2461 316
rect 2576 350 2693 360
rect 2576 316 2592 350
rect 2626 316 2693 350
rect 2576 306 2693 316
rect 2808 350 2925 360
rect 2808 316 2824 350
rect 2858 316 2925 350
rect 2808 306 2925 316
rect 3040 350 3157 360
rect 3040 316 3056 350
rect 3090 316 3157 350
rect 3040 306 3157 316
rect 3272 350 3389 360
rect 3272 316 3288 350
rect 3322 316 3389 350
rect 3272 306 3389 316
rect 3504 350 3621 360
rect 3504 316 3520 350
rect 3554 316 3621 350
rect 3504 306 3621 316
rect 3736 350 3853 360
rect 3736 316 3752 350
rect 3786 316 3853 350
rect 3736 306 3853 316
rect 3968 350 4085 360
rect 3968 316 3984 350
rect 4018 316 4085 350
rect 3968 306 4085 316
rect 4200 350 4317 360
rect 4200 316 4216 350
rect 4250 316 4317 350
rect 4200 306 4317 316
rect 4432 350 4549 360
rect 4432 316 4448 350
rect 4482 316 4549 350
rect 4432 306 4549 316
rect 4664 350 4781 360
rect 4664 316 4680 350
rect 4714 316 4781 350
rect 4664 306 4781 316
rect 91 268 141 306
rect 323 268 373 306
rect 555 268 605 306
rect 787 268 837 306
rect 1019 268 1069 306
rect 1251 268 1301 306
rect 1483 268 1533 306
rect 1715 268 1765 306
rect 1947 268 1997 306
rect 2179 268 2229 306
rect 2411 268 2461 306
rect 2643 268 2693 306
rect 2875 268 2925 306
rect 3107 268 3157 306
rect 3339 268 3389 306
rect 3571 268 3621 306
rect 3803 268 3853 306
rect 4035 268 4085 306
rect 4267 268 4317 306
rect 4499 268 4549 306
rect 4731 268 4781 306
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
rect 3107 42 3157 68
rect 3339 42 3389 68
rect 3571 42 3621 68
rect 3803 42 3853 68
rect 4035 42 4085 68
rect 4267 42 4317 68
rect 4499 42 4549 68
rect 4731 42 4781 68
<< polycont >>
rect 40 316 74 350
rect 272 316 306 350
rect 504 316 538 350
rect 736 316 770 350
rect 968 316 1002 350
rect 1200 316 1234 350
rect 1432 316 1466 350
rect 1664 316 1698 350
rect 1896 316 1930 350
rect 2128 316 2162 350
rect 2360 316 2394 350
rect 2592 316 2626 350
rect 2824 316 2858 350
rect 3056 316 3090 350
rect 3288 316 3322 350
rect 3520 316 3554 350
rect 3752 316 3786 350
rect 3984 316 4018 350
rect 4216 316 4250 350
rect 4448 316 4482 350
rect 4680 316 4714 350
<< locali >>
rect 2240 406 3090 440
rect 40 350 74 366
rect 40 300 74 316
rect 272 350 538 366
rect 306 316 504 350
rect 272 300 538 316
rect 616 350 1466 366
rect 616 316 736 350
rect 770 316 968 350
rect 1002 316 1200 350
rect 1234 316 1432 350
rect 616 300 1466 316
rect 1544 350 2162 366
rect 1544 316 1664 350
rect 1698 316 1896 350
rect 1930 316 2128 350
rect 1544 300 2162 316
rect 46 211 80 227
rect 46 127 80 177
rect 46 77 80 93
rect 152 211 186 227
rect 152 127 186 177
rect 152 77 186 93
rect 278 211 312 227
rect 278 127 312 177
rect 278 77 312 93
rect 384 211 418 227
rect 384 127 418 177
rect 384 77 418 93
rect 510 211 544 227
rect 510 127 544 177
rect 510 77 544 93
rect 616 211 650 300
rect 616 127 650 177
rect 616 77 650 93
rect 742 211 776 227
rect 742 127 776 177
rect 742 77 776 93
rect 848 211 882 227
rect 848 127 882 177
rect 848 77 882 93
rect 974 211 1008 227
rect 974 127 1008 177
rect 974 77 1008 93
rect 1080 211 1114 227
rect 1080 127 1114 177
rect 1080 77 1114 93
rect 1206 211 1240 227
rect 1206 127 1240 177
rect 1206 77 1240 93
rect 1312 211 1346 227
rect 1312 127 1346 177
rect 1312 77 1346 93
rect 1438 211 1472 227
rect 1438 127 1472 177
rect 1438 77 1472 93
rect 1544 211 1578 300
rect 1544 127 1578 177
rect 1544 77 1578 93
rect 1670 211 1704 227
rect 1670 127 1704 177
rect 1670 77 1704 93
rect 1776 211 1810 227
rect 1776 127 1810 177
rect 1776 77 1810 93
rect 1902 211 1936 227
rect 1902 127 1936 177
rect 1902 77 1936 93
rect 2008 211 2042 227
rect 2008 127 2042 177
rect 2008 77 2042 93
rect 2134 211 2168 227
rect 2134 127 2168 177
rect 2134 77 2168 93
rect 2240 211 2274 406
rect 2360 350 2394 366
rect 2360 300 2394 316
rect 2472 350 2858 366
rect 2472 316 2592 350
rect 2626 316 2824 350
rect 2472 300 2858 316
rect 3056 350 3090 406
rect 3056 300 3090 316
rect 3168 350 4250 366
rect 3168 316 3288 350
rect 3322 316 3520 350
rect 3554 316 3752 350
rect 3786 316 3984 350
rect 4018 316 4216 350
rect 3168 300 4250 316
rect 4328 350 4714 366
rect 4328 316 4448 350
rect 4482 316 4680 350
rect 4328 300 4714 316
rect 2240 127 2274 177
rect 2240 77 2274 93
rect 2366 211 2400 227
rect 2366 127 2400 177
rect 2366 77 2400 93
rect 2472 211 2506 300
rect 2472 127 2506 177
rect 2472 77 2506 93
rect 2598 211 2632 227
rect 2598 127 2632 177
rect 2598 77 2632 93
rect 2704 211 2738 227
rect 2704 127 2738 177
rect 2704 77 2738 93
rect 2830 211 2864 227
rect 2830 127 2864 177
rect 2830 77 2864 93
rect 2936 211 2970 227
rect 2936 127 2970 177
rect 2936 77 2970 93
rect 3062 211 3096 227
rect 3062 127 3096 177
rect 3062 77 3096 93
rect 3168 211 3202 300
rect 3168 127 3202 177
rect 3168 77 3202 93
rect 3294 211 3328 227
rect 3294 127 3328 177
rect 3294 77 3328 93
rect 3400 211 3434 227
rect 3400 127 3434 177
rect 3400 77 3434 93
rect 3526 211 3560 227
rect 3526 127 3560 177
rect 3526 77 3560 93
rect 3632 211 3666 227
rect 3632 127 3666 177
rect 3632 77 3666 93
rect 3758 211 3792 227
rect 3758 127 3792 177
rect 3758 77 3792 93
rect 3864 211 3898 227
rect 3864 127 3898 177
rect 3864 77 3898 93
rect 3990 211 4024 227
rect 3990 127 4024 177
rect 3990 77 4024 93
rect 4096 211 4130 227
rect 4096 127 4130 177
rect 4096 77 4130 93
rect 4222 211 4256 227
rect 4222 127 4256 177
rect 4222 77 4256 93
rect 4328 211 4362 300
rect 4328 127 4362 177
rect 4328 77 4362 93
rect 4454 211 4488 227
rect 4454 127 4488 177
rect 4454 77 4488 93
rect 4560 211 4594 227
rect 4560 127 4594 177
rect 4560 77 4594 93
rect 4686 211 4720 227
rect 4686 127 4720 177
rect 4686 77 4720 93
rect 4792 211 4826 227
rect 4792 127 4826 177
rect 4792 77 4826 93
<< viali >>
rect 40 316 74 350
rect 272 316 306 350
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
rect 2360 316 2394 350
rect 2240 93 2274 127
rect 2366 93 2400 127
rect 2472 93 2506 127
rect 2598 93 2632 127
rect 2704 93 2738 127
rect 2830 93 2864 127
rect 2936 93 2970 127
rect 3062 93 3096 127
rect 3168 93 3202 127
rect 3294 93 3328 127
rect 3400 93 3434 127
rect 3526 93 3560 127
rect 3632 93 3666 127
rect 3758 93 3792 127
rect 3864 93 3898 127
rect 3990 93 4024 127
rect 4096 93 4130 127
rect 4222 93 4256 127
rect 4328 93 4362 127
rect 4454 93 4488 127
rect 4560 93 4594 127
rect 4686 93 4720 127
rect 4792 93 4826 127
<< metal1 >>
rect 146 404 656 456
rect 28 359 118 370
rect 28 350 47 359
rect 28 316 40 350
rect 28 307 47 316
rect 99 307 118 359
rect 28 296 118 307
rect 40 127 86 139
rect 40 93 46 127
rect 80 93 86 127
rect 40 52 86 93
rect 146 127 192 404
rect 260 359 350 370
rect 260 350 279 359
rect 260 316 272 350
rect 260 307 279 316
rect 331 307 350 359
rect 260 296 350 307
rect 146 93 152 127
rect 186 93 192 127
rect 146 81 192 93
rect 272 127 318 139
rect 272 93 278 127
rect 312 93 318 127
rect 272 52 318 93
rect 378 127 424 404
rect 378 93 384 127
rect 418 93 424 127
rect 378 81 424 93
rect 504 127 550 139
rect 504 93 510 127
rect 544 93 550 127
rect 504 52 550 93
rect 610 127 656 404
rect 842 404 1120 456
rect 610 93 616 127
rect 650 93 656 127
rect 610 81 656 93
rect 736 127 782 139
rect 736 93 742 127
rect 776 93 782 127
rect 736 52 782 93
rect 842 127 888 404
rect 842 93 848 127
rect 882 93 888 127
rect 842 81 888 93
rect 968 127 1014 139
rect 968 93 974 127
rect 1008 93 1014 127
rect 968 52 1014 93
rect 1074 127 1120 404
rect 1306 404 1584 456
rect 1074 93 1080 127
rect 1114 93 1120 127
rect 1074 81 1120 93
rect 1200 127 1246 139
rect 1200 93 1206 127
rect 1240 93 1246 127
rect 1200 52 1246 93
rect 1306 127 1352 404
rect 1306 93 1312 127
rect 1346 93 1352 127
rect 1306 81 1352 93
rect 1432 127 1478 139
rect 1432 93 1438 127
rect 1472 93 1478 127
rect 1432 52 1478 93
rect 1538 127 1584 404
rect 1770 404 2280 456
rect 2339 404 2403 456
rect 1538 93 1544 127
rect 1578 93 1584 127
rect 1538 81 1584 93
rect 1664 127 1710 139
rect 1664 93 1670 127
rect 1704 93 1710 127
rect 1664 52 1710 93
rect 1770 127 1816 404
rect 1770 93 1776 127
rect 1810 93 1816 127
rect 1770 81 1816 93
rect 1896 127 1942 139
rect 1896 93 1902 127
rect 1936 93 1942 127
rect 1896 52 1942 93
rect 2002 127 2048 404
rect 2002 93 2008 127
rect 2042 93 2048 127
rect 2002 81 2048 93
rect 2128 127 2174 139
rect 2128 93 2134 127
rect 2168 93 2174 127
rect 2128 52 2174 93
rect 2234 127 2280 404
rect 2348 370 2394 404
rect 2348 359 2438 370
rect 2348 350 2367 359
rect 2348 316 2360 350
rect 2348 307 2367 316
rect 2419 307 2438 359
rect 2348 296 2438 307
rect 2234 93 2240 127
rect 2274 93 2280 127
rect 2234 81 2280 93
rect 2360 127 2406 139
rect 2360 93 2366 127
rect 2400 93 2406 127
rect 2360 52 2406 93
rect 2466 127 2512 456
rect 2698 404 3208 456
rect 2466 93 2472 127
rect 2506 93 2512 127
rect 2466 81 2512 93
rect 2592 127 2638 139
rect 2592 93 2598 127
rect 2632 93 2638 127
rect 2592 52 2638 93
rect 2698 127 2744 404
rect 2698 93 2704 127
rect 2738 93 2744 127
rect 2698 81 2744 93
rect 2824 127 2870 139
rect 2824 93 2830 127
rect 2864 93 2870 127
rect 2824 52 2870 93
rect 2930 127 2976 404
rect 2930 93 2936 127
rect 2970 93 2976 127
rect 2930 81 2976 93
rect 3056 127 3102 139
rect 3056 93 3062 127
rect 3096 93 3102 127
rect 3056 52 3102 93
rect 3162 127 3208 404
rect 3394 404 3672 456
rect 3162 93 3168 127
rect 3202 93 3208 127
rect 3162 81 3208 93
rect 3288 127 3334 139
rect 3288 93 3294 127
rect 3328 93 3334 127
rect 3288 52 3334 93
rect 3394 127 3440 404
rect 3394 93 3400 127
rect 3434 93 3440 127
rect 3394 81 3440 93
rect 3520 127 3566 139
rect 3520 93 3526 127
rect 3560 93 3566 127
rect 3520 52 3566 93
rect 3626 127 3672 404
rect 3858 404 4368 456
rect 4545 404 4551 456
rect 4603 404 4832 456
rect 3626 93 3632 127
rect 3666 93 3672 127
rect 3626 81 3672 93
rect 3752 127 3798 139
rect 3752 93 3758 127
rect 3792 93 3798 127
rect 3752 52 3798 93
rect 3858 127 3904 404
rect 3858 93 3864 127
rect 3898 93 3904 127
rect 3858 81 3904 93
rect 3984 127 4030 139
rect 3984 93 3990 127
rect 4024 93 4030 127
rect 3984 52 4030 93
rect 4090 127 4136 404
rect 4090 93 4096 127
rect 4130 93 4136 127
rect 4090 81 4136 93
rect 4216 127 4262 139
rect 4216 93 4222 127
rect 4256 93 4262 127
rect 4216 52 4262 93
rect 4322 127 4368 404
rect 4322 93 4328 127
rect 4362 93 4368 127
rect 4322 81 4368 93
rect 4448 127 4494 139
rect 4448 93 4454 127
rect 4488 93 4494 127
rect 4448 52 4494 93
rect 4554 127 4600 404
rect 4554 93 4560 127
rect 4594 93 4600 127
rect 4554 81 4600 93
rect 4680 127 4726 139
rect 4680 93 4686 127
rect 4720 93 4726 127
rect 4680 52 4726 93
rect 4786 127 4832 404
rect 4786 93 4792 127
rect 4826 93 4832 127
rect 4786 81 4832 93
rect 0 0 4872 52
<< via1 >>
rect 47 350 99 359
rect 47 316 74 350
rect 74 316 99 350
rect 47 307 99 316
rect 279 350 331 359
rect 279 316 306 350
rect 306 316 331 350
rect 279 307 331 316
rect 2367 350 2419 359
rect 2367 316 2394 350
rect 2394 316 2419 350
rect 2367 307 2419 316
rect 4551 404 4603 456
<< metal2 >>
rect 59 640 4591 668
rect 59 365 87 640
rect 291 564 2407 592
rect 291 365 319 564
rect 2379 365 2407 564
rect 4563 462 4591 640
rect 4551 456 4603 462
rect 4551 398 4603 404
rect 47 359 99 365
rect 47 301 99 307
rect 279 359 331 365
rect 279 301 331 307
rect 2367 359 2419 365
rect 2367 301 2419 307
<< labels >>
rlabel metal1 0 0 4872 52 0 VBB
port 1 nsew
rlabel metal1 2339 404 2403 456 0 CLK
port 2 nsew
rlabel metal1 378 404 424 456 0 A1
port 3 nsew
rlabel metal1 842 404 888 456 0 P1S
port 4 nsew
rlabel metal1 1306 404 1352 456 0 P1
port 5 nsew
rlabel metal1 1770 404 1816 456 0 P1B
port 6 nsew
rlabel metal1 2466 404 2512 456 0 CLKB
port 7 nsew
rlabel metal1 2930 404 2976 456 0 A2
port 8 nsew
rlabel metal1 3394 404 3440 456 0 P2S
port 9 nsew
rlabel metal1 3858 404 3904 456 0 P2
port 10 nsew
rlabel via1 4554 404 4600 456 0 P2B
port 11 nsew
<< properties >>
string FIXED_BBOX 0 0 4872 680
string generator leaves/nonoverlap_p.tcl
<< end >>
