magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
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
rect 3107 68 3157 152
rect 3339 68 3389 152
rect 3571 68 3621 152
rect 3803 68 3853 152
rect 4035 68 4085 152
rect 4267 68 4317 152
rect 4499 68 4549 152
rect 4731 68 4781 152
rect 4963 68 5013 152
rect 5195 68 5245 152
rect 5427 68 5477 152
rect 5659 68 5709 152
rect 5891 68 5941 152
rect 6123 68 6173 152
rect 6355 68 6405 152
rect 6587 68 6637 152
rect 6819 68 6869 152
rect 7051 68 7101 152
rect 7283 68 7333 152
rect 7515 68 7565 152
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
rect 3054 127 3107 152
rect 3054 93 3062 127
rect 3096 93 3107 127
rect 3054 68 3107 93
rect 3157 127 3210 152
rect 3157 93 3168 127
rect 3202 93 3210 127
rect 3157 68 3210 93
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
rect 4214 127 4267 152
rect 4214 93 4222 127
rect 4256 93 4267 127
rect 4214 68 4267 93
rect 4317 127 4370 152
rect 4317 93 4328 127
rect 4362 93 4370 127
rect 4317 68 4370 93
rect 4446 127 4499 152
rect 4446 93 4454 127
rect 4488 93 4499 127
rect 4446 68 4499 93
rect 4549 127 4602 152
rect 4549 93 4560 127
rect 4594 93 4602 127
rect 4549 68 4602 93
rect 4678 127 4731 152
rect 4678 93 4686 127
rect 4720 93 4731 127
rect 4678 68 4731 93
rect 4781 127 4834 152
rect 4781 93 4792 127
rect 4826 93 4834 127
rect 4781 68 4834 93
rect 4910 127 4963 152
rect 4910 93 4918 127
rect 4952 93 4963 127
rect 4910 68 4963 93
rect 5013 127 5066 152
rect 5013 93 5024 127
rect 5058 93 5066 127
rect 5013 68 5066 93
rect 5142 127 5195 152
rect 5142 93 5150 127
rect 5184 93 5195 127
rect 5142 68 5195 93
rect 5245 127 5298 152
rect 5245 93 5256 127
rect 5290 93 5298 127
rect 5245 68 5298 93
rect 5374 127 5427 152
rect 5374 93 5382 127
rect 5416 93 5427 127
rect 5374 68 5427 93
rect 5477 127 5530 152
rect 5477 93 5488 127
rect 5522 93 5530 127
rect 5477 68 5530 93
rect 5606 127 5659 152
rect 5606 93 5614 127
rect 5648 93 5659 127
rect 5606 68 5659 93
rect 5709 127 5762 152
rect 5709 93 5720 127
rect 5754 93 5762 127
rect 5709 68 5762 93
rect 5838 127 5891 152
rect 5838 93 5846 127
rect 5880 93 5891 127
rect 5838 68 5891 93
rect 5941 127 5994 152
rect 5941 93 5952 127
rect 5986 93 5994 127
rect 5941 68 5994 93
rect 6070 127 6123 152
rect 6070 93 6078 127
rect 6112 93 6123 127
rect 6070 68 6123 93
rect 6173 127 6226 152
rect 6173 93 6184 127
rect 6218 93 6226 127
rect 6173 68 6226 93
rect 6302 127 6355 152
rect 6302 93 6310 127
rect 6344 93 6355 127
rect 6302 68 6355 93
rect 6405 127 6458 152
rect 6405 93 6416 127
rect 6450 93 6458 127
rect 6405 68 6458 93
rect 6534 127 6587 152
rect 6534 93 6542 127
rect 6576 93 6587 127
rect 6534 68 6587 93
rect 6637 127 6690 152
rect 6637 93 6648 127
rect 6682 93 6690 127
rect 6637 68 6690 93
rect 6766 127 6819 152
rect 6766 93 6774 127
rect 6808 93 6819 127
rect 6766 68 6819 93
rect 6869 127 6922 152
rect 6869 93 6880 127
rect 6914 93 6922 127
rect 6869 68 6922 93
rect 6998 127 7051 152
rect 6998 93 7006 127
rect 7040 93 7051 127
rect 6998 68 7051 93
rect 7101 127 7154 152
rect 7101 93 7112 127
rect 7146 93 7154 127
rect 7101 68 7154 93
rect 7230 127 7283 152
rect 7230 93 7238 127
rect 7272 93 7283 127
rect 7230 68 7283 93
rect 7333 127 7386 152
rect 7333 93 7344 127
rect 7378 93 7386 127
rect 7333 68 7386 93
rect 7462 127 7515 152
rect 7462 93 7470 127
rect 7504 93 7515 127
rect 7462 68 7515 93
rect 7565 127 7618 152
rect 7565 93 7576 127
rect 7610 93 7618 127
rect 7565 68 7618 93
<< ndiffc >>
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
rect 4918 93 4952 127
rect 5024 93 5058 127
rect 5150 93 5184 127
rect 5256 93 5290 127
rect 5382 93 5416 127
rect 5488 93 5522 127
rect 5614 93 5648 127
rect 5720 93 5754 127
rect 5846 93 5880 127
rect 5952 93 5986 127
rect 6078 93 6112 127
rect 6184 93 6218 127
rect 6310 93 6344 127
rect 6416 93 6450 127
rect 6542 93 6576 127
rect 6648 93 6682 127
rect 6774 93 6808 127
rect 6880 93 6914 127
rect 7006 93 7040 127
rect 7112 93 7146 127
rect 7238 93 7272 127
rect 7344 93 7378 127
rect 7470 93 7504 127
rect 7576 93 7610 127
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
rect 3040 234 3157 244
rect 3040 200 3056 234
rect 3090 200 3157 234
rect 3040 190 3157 200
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
rect 4200 234 4317 244
rect 4200 200 4216 234
rect 4250 200 4317 234
rect 4200 190 4317 200
rect 4432 234 4549 244
rect 4432 200 4448 234
rect 4482 200 4549 234
rect 4432 190 4549 200
rect 4664 234 4781 244
rect 4664 200 4680 234
rect 4714 200 4781 234
rect 4664 190 4781 200
rect 4896 234 5013 244
rect 4896 200 4912 234
rect 4946 200 5013 234
rect 4896 190 5013 200
rect 5128 234 5245 244
rect 5128 200 5144 234
rect 5178 200 5245 234
rect 5128 190 5245 200
rect 5360 234 5477 244
rect 5360 200 5376 234
rect 5410 200 5477 234
rect 5360 190 5477 200
rect 5592 234 5709 244
rect 5592 200 5608 234
rect 5642 200 5709 234
rect 5592 190 5709 200
rect 5824 234 5941 244
rect 5824 200 5840 234
rect 5874 200 5941 234
rect 5824 190 5941 200
rect 6056 234 6173 244
rect 6056 200 6072 234
rect 6106 200 6173 234
rect 6056 190 6173 200
rect 6288 234 6405 244
rect 6288 200 6304 234
rect 6338 200 6405 234
rect 6288 190 6405 200
rect 6520 234 6637 244
rect 6520 200 6536 234
rect 6570 200 6637 234
rect 6520 190 6637 200
rect 6752 234 6869 244
rect 6752 200 6768 234
rect 6802 200 6869 234
rect 6752 190 6869 200
rect 6984 234 7101 244
rect 6984 200 7000 234
rect 7034 200 7101 234
rect 6984 190 7101 200
rect 7216 234 7333 244
rect 7216 200 7232 234
rect 7266 200 7333 234
rect 7216 190 7333 200
rect 7448 234 7565 244
rect 7448 200 7464 234
rect 7498 200 7565 234
rect 7448 190 7565 200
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
rect 3107 152 3157 190
rect 3339 152 3389 190
rect 3571 152 3621 190
rect 3803 152 3853 190
rect 4035 152 4085 190
rect 4267 152 4317 190
rect 4499 152 4549 190
rect 4731 152 4781 190
rect 4963 152 5013 190
rect 5195 152 5245 190
rect 5427 152 5477 190
rect 5659 152 5709 190
rect 5891 152 5941 190
rect 6123 152 6173 190
rect 6355 152 6405 190
rect 6587 152 6637 190
rect 6819 152 6869 190
rect 7051 152 7101 190
rect 7283 152 7333 190
rect 7515 152 7565 190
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
rect 4963 42 5013 68
rect 5195 42 5245 68
rect 5427 42 5477 68
rect 5659 42 5709 68
rect 5891 42 5941 68
rect 6123 42 6173 68
rect 6355 42 6405 68
rect 6587 42 6637 68
rect 6819 42 6869 68
rect 7051 42 7101 68
rect 7283 42 7333 68
rect 7515 42 7565 68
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
rect 3056 200 3090 234
rect 3288 200 3322 234
rect 3520 200 3554 234
rect 3752 200 3786 234
rect 3984 200 4018 234
rect 4216 200 4250 234
rect 4448 200 4482 234
rect 4680 200 4714 234
rect 4912 200 4946 234
rect 5144 200 5178 234
rect 5376 200 5410 234
rect 5608 200 5642 234
rect 5840 200 5874 234
rect 6072 200 6106 234
rect 6304 200 6338 234
rect 6536 200 6570 234
rect 6768 200 6802 234
rect 7000 200 7034 234
rect 7232 200 7266 234
rect 7464 200 7498 234
<< locali >>
rect 384 290 1002 324
rect 40 234 74 250
rect 40 184 74 200
rect 152 234 306 250
rect 152 200 272 234
rect 152 184 306 200
rect 46 127 80 143
rect 46 77 80 93
rect 152 127 186 184
rect 152 77 186 93
rect 278 127 312 143
rect 278 77 312 93
rect 384 127 418 290
rect 504 234 538 250
rect 504 184 538 200
rect 736 234 770 250
rect 736 184 770 200
rect 968 234 1002 290
rect 968 184 1002 200
rect 1080 290 1698 324
rect 384 77 418 93
rect 510 127 544 143
rect 510 77 544 93
rect 616 127 650 143
rect 742 127 776 143
rect 650 93 742 127
rect 616 77 650 93
rect 742 77 776 93
rect 848 127 882 143
rect 974 127 1008 143
rect 882 93 974 127
rect 848 77 882 93
rect 974 77 1008 93
rect 1080 127 1114 290
rect 1200 234 1234 250
rect 1200 184 1234 200
rect 1432 234 1466 250
rect 1432 184 1466 200
rect 1664 234 1698 290
rect 1664 184 1698 200
rect 1776 290 2394 324
rect 1080 77 1114 93
rect 1206 127 1240 143
rect 1206 77 1240 93
rect 1312 127 1346 143
rect 1438 127 1472 143
rect 1346 93 1438 127
rect 1312 77 1346 93
rect 1438 77 1472 93
rect 1544 127 1578 143
rect 1670 127 1704 143
rect 1578 93 1670 127
rect 1544 77 1578 93
rect 1670 77 1704 93
rect 1776 127 1810 290
rect 1896 234 1930 250
rect 1896 184 1930 200
rect 2128 234 2162 250
rect 2128 184 2162 200
rect 2360 234 2394 290
rect 2360 184 2394 200
rect 2472 290 3090 324
rect 1776 77 1810 93
rect 1902 127 1936 143
rect 1902 77 1936 93
rect 2008 127 2042 143
rect 2134 127 2168 143
rect 2042 93 2134 127
rect 2008 77 2042 93
rect 2134 77 2168 93
rect 2240 127 2274 143
rect 2366 127 2400 143
rect 2274 93 2366 127
rect 2240 77 2274 93
rect 2366 77 2400 93
rect 2472 127 2506 290
rect 2592 234 2626 250
rect 2592 184 2626 200
rect 2824 234 2858 250
rect 2824 184 2858 200
rect 3056 234 3090 290
rect 3056 184 3090 200
rect 3168 290 3786 324
rect 2472 77 2506 93
rect 2598 127 2632 143
rect 2598 77 2632 93
rect 2704 127 2738 143
rect 2830 127 2864 143
rect 2738 93 2830 127
rect 2704 77 2738 93
rect 2830 77 2864 93
rect 2936 127 2970 143
rect 3062 127 3096 143
rect 2970 93 3062 127
rect 2936 77 2970 93
rect 3062 77 3096 93
rect 3168 127 3202 290
rect 3288 234 3322 250
rect 3288 184 3322 200
rect 3400 234 3554 250
rect 3400 200 3520 234
rect 3400 184 3554 200
rect 3752 234 3786 290
rect 4328 290 4946 324
rect 3752 184 3786 200
rect 3864 234 4018 250
rect 3864 200 3984 234
rect 3864 184 4018 200
rect 4096 234 4250 250
rect 4096 200 4216 234
rect 4096 184 4250 200
rect 3168 77 3202 93
rect 3294 127 3328 143
rect 3294 77 3328 93
rect 3400 127 3434 184
rect 3400 77 3434 93
rect 3526 127 3560 143
rect 3526 77 3560 93
rect 3632 127 3666 143
rect 3758 127 3792 143
rect 3666 93 3758 127
rect 3632 77 3666 93
rect 3758 77 3792 93
rect 3864 127 3898 184
rect 3864 77 3898 93
rect 3990 127 4024 143
rect 3990 77 4024 93
rect 4096 127 4130 184
rect 4096 77 4130 93
rect 4222 127 4256 143
rect 4222 77 4256 93
rect 4328 127 4362 290
rect 4448 234 4482 250
rect 4448 184 4482 200
rect 4680 234 4714 250
rect 4680 184 4714 200
rect 4912 234 4946 290
rect 4912 184 4946 200
rect 5024 290 5642 324
rect 4328 77 4362 93
rect 4454 127 4488 143
rect 4454 77 4488 93
rect 4560 127 4594 143
rect 4686 127 4720 143
rect 4594 93 4686 127
rect 4560 77 4594 93
rect 4686 77 4720 93
rect 4792 127 4826 143
rect 4918 127 4952 143
rect 4826 93 4918 127
rect 4792 77 4826 93
rect 4918 77 4952 93
rect 5024 127 5058 290
rect 5144 234 5178 250
rect 5144 184 5178 200
rect 5376 234 5410 250
rect 5376 184 5410 200
rect 5608 234 5642 290
rect 5608 184 5642 200
rect 5720 290 6338 324
rect 5024 77 5058 93
rect 5150 127 5184 143
rect 5150 77 5184 93
rect 5256 127 5290 143
rect 5382 127 5416 143
rect 5290 93 5382 127
rect 5256 77 5290 93
rect 5382 77 5416 93
rect 5488 127 5522 143
rect 5614 127 5648 143
rect 5522 93 5614 127
rect 5488 77 5522 93
rect 5614 77 5648 93
rect 5720 127 5754 290
rect 5840 234 5874 250
rect 5840 184 5874 200
rect 6072 234 6106 250
rect 6072 184 6106 200
rect 6304 234 6338 290
rect 6304 184 6338 200
rect 6416 290 7034 324
rect 5720 77 5754 93
rect 5846 127 5880 143
rect 5846 77 5880 93
rect 5952 127 5986 143
rect 6078 127 6112 143
rect 5986 93 6078 127
rect 5952 77 5986 93
rect 6078 77 6112 93
rect 6184 127 6218 143
rect 6310 127 6344 143
rect 6218 93 6310 127
rect 6184 77 6218 93
rect 6310 77 6344 93
rect 6416 127 6450 290
rect 6536 234 6570 250
rect 6536 184 6570 200
rect 6768 234 6802 250
rect 6768 184 6802 200
rect 7000 234 7034 290
rect 7000 184 7034 200
rect 7112 290 7498 324
rect 6416 77 6450 93
rect 6542 127 6576 143
rect 6542 77 6576 93
rect 6648 127 6682 143
rect 6774 127 6808 143
rect 6682 93 6774 127
rect 6648 77 6682 93
rect 6774 77 6808 93
rect 6880 127 6914 143
rect 7006 127 7040 143
rect 6914 93 7006 127
rect 6880 77 6914 93
rect 7006 77 7040 93
rect 7112 127 7146 290
rect 7232 234 7266 250
rect 7232 184 7266 200
rect 7464 234 7498 290
rect 7464 184 7498 200
rect 7112 77 7146 93
rect 7238 127 7272 143
rect 7238 77 7272 93
rect 7344 127 7378 143
rect 7470 127 7504 143
rect 7378 93 7470 127
rect 7344 77 7378 93
rect 7470 77 7504 93
rect 7576 127 7610 143
rect 7576 77 7610 93
<< viali >>
rect 40 200 74 234
rect 46 93 80 127
rect 152 93 186 127
rect 278 93 312 127
rect 504 200 538 234
rect 736 200 770 234
rect 384 93 418 127
rect 510 93 544 127
rect 1200 200 1234 234
rect 1432 200 1466 234
rect 1080 93 1114 127
rect 1206 93 1240 127
rect 1896 200 1930 234
rect 2128 200 2162 234
rect 1776 93 1810 127
rect 1902 93 1936 127
rect 2592 200 2626 234
rect 2824 200 2858 234
rect 2472 93 2506 127
rect 2598 93 2632 127
rect 3288 200 3322 234
rect 3168 93 3202 127
rect 3294 93 3328 127
rect 3400 93 3434 127
rect 3526 93 3560 127
rect 3864 93 3898 127
rect 3990 93 4024 127
rect 4096 93 4130 127
rect 4222 93 4256 127
rect 4448 200 4482 234
rect 4680 200 4714 234
rect 4328 93 4362 127
rect 4454 93 4488 127
rect 5144 200 5178 234
rect 5376 200 5410 234
rect 5024 93 5058 127
rect 5150 93 5184 127
rect 5840 200 5874 234
rect 6072 200 6106 234
rect 5720 93 5754 127
rect 5846 93 5880 127
rect 6536 200 6570 234
rect 6768 200 6802 234
rect 6416 93 6450 127
rect 6542 93 6576 127
rect 7232 200 7266 234
rect 7112 93 7146 127
rect 7238 93 7272 127
rect 7576 93 7610 127
<< metal1 >>
rect 492 368 6802 420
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
rect 492 254 538 368
rect 724 254 770 368
rect 492 234 582 254
rect 492 200 504 234
rect 538 200 582 234
rect 492 180 582 200
rect 724 234 814 254
rect 724 200 736 234
rect 770 200 814 234
rect 724 180 814 200
rect 378 93 384 127
rect 418 93 424 127
rect 378 81 424 93
rect 504 127 550 139
rect 504 93 510 127
rect 544 93 550 127
rect 504 52 550 93
rect 1074 127 1120 340
rect 1188 254 1234 368
rect 1420 254 1466 368
rect 1188 234 1278 254
rect 1188 200 1200 234
rect 1234 200 1278 234
rect 1188 180 1278 200
rect 1420 234 1510 254
rect 1420 200 1432 234
rect 1466 200 1510 234
rect 1420 180 1510 200
rect 1074 93 1080 127
rect 1114 93 1120 127
rect 1074 81 1120 93
rect 1200 127 1246 139
rect 1200 93 1206 127
rect 1240 93 1246 127
rect 1200 52 1246 93
rect 1770 127 1816 340
rect 1884 254 1930 368
rect 2116 254 2162 368
rect 1884 234 1974 254
rect 1884 200 1896 234
rect 1930 200 1974 234
rect 1884 180 1974 200
rect 2116 234 2206 254
rect 2116 200 2128 234
rect 2162 200 2206 234
rect 2116 180 2206 200
rect 1770 93 1776 127
rect 1810 93 1816 127
rect 1770 81 1816 93
rect 1896 127 1942 139
rect 1896 93 1902 127
rect 1936 93 1942 127
rect 1896 52 1942 93
rect 2466 127 2512 340
rect 2580 254 2626 368
rect 2812 254 2858 368
rect 2580 234 2670 254
rect 2580 200 2592 234
rect 2626 200 2670 234
rect 2580 180 2670 200
rect 2812 234 2902 254
rect 2812 200 2824 234
rect 2858 200 2902 234
rect 2812 180 2902 200
rect 2466 93 2472 127
rect 2506 93 2512 127
rect 2466 81 2512 93
rect 2592 127 2638 139
rect 2592 93 2598 127
rect 2632 93 2638 127
rect 2592 52 2638 93
rect 3162 127 3208 340
rect 3276 243 3366 254
rect 3276 234 3295 243
rect 3276 200 3288 234
rect 3276 191 3295 200
rect 3347 191 3366 243
rect 3276 180 3366 191
rect 3162 93 3168 127
rect 3202 93 3208 127
rect 3162 81 3208 93
rect 3288 127 3334 139
rect 3288 93 3294 127
rect 3328 93 3334 127
rect 3288 52 3334 93
rect 3394 127 3440 340
rect 3394 93 3400 127
rect 3434 93 3440 127
rect 3394 81 3440 93
rect 3520 127 3566 139
rect 3520 93 3526 127
rect 3560 93 3566 127
rect 3520 52 3566 93
rect 3858 127 3904 340
rect 3858 93 3864 127
rect 3898 93 3904 127
rect 3858 81 3904 93
rect 3984 127 4030 139
rect 3984 93 3990 127
rect 4024 93 4030 127
rect 3984 52 4030 93
rect 4090 127 4136 340
rect 4090 93 4096 127
rect 4130 93 4136 127
rect 4090 81 4136 93
rect 4216 127 4262 139
rect 4216 93 4222 127
rect 4256 93 4262 127
rect 4216 52 4262 93
rect 4322 127 4368 340
rect 4436 254 4482 368
rect 4668 254 4714 368
rect 4436 234 4526 254
rect 4436 200 4448 234
rect 4482 200 4526 234
rect 4436 180 4526 200
rect 4668 234 4758 254
rect 4668 200 4680 234
rect 4714 200 4758 234
rect 4668 180 4758 200
rect 4322 93 4328 127
rect 4362 93 4368 127
rect 4322 81 4368 93
rect 4448 127 4494 139
rect 4448 93 4454 127
rect 4488 93 4494 127
rect 4448 52 4494 93
rect 5018 127 5064 340
rect 5132 254 5178 368
rect 5364 254 5410 368
rect 5132 234 5222 254
rect 5132 200 5144 234
rect 5178 200 5222 234
rect 5132 180 5222 200
rect 5364 234 5454 254
rect 5364 200 5376 234
rect 5410 200 5454 234
rect 5364 180 5454 200
rect 5018 93 5024 127
rect 5058 93 5064 127
rect 5018 81 5064 93
rect 5144 127 5190 139
rect 5144 93 5150 127
rect 5184 93 5190 127
rect 5144 52 5190 93
rect 5714 127 5760 340
rect 5828 254 5874 368
rect 6060 254 6106 368
rect 5828 234 5918 254
rect 5828 200 5840 234
rect 5874 200 5918 234
rect 5828 180 5918 200
rect 6060 234 6150 254
rect 6060 200 6072 234
rect 6106 200 6150 234
rect 6060 180 6150 200
rect 5714 93 5720 127
rect 5754 93 5760 127
rect 5714 81 5760 93
rect 5840 127 5886 139
rect 5840 93 5846 127
rect 5880 93 5886 127
rect 5840 52 5886 93
rect 6410 127 6456 340
rect 6524 254 6570 368
rect 6756 254 6802 368
rect 6524 234 6614 254
rect 6524 200 6536 234
rect 6570 200 6614 234
rect 6524 180 6614 200
rect 6756 234 6846 254
rect 6756 200 6768 234
rect 6802 200 6846 234
rect 6756 180 6846 200
rect 6410 93 6416 127
rect 6450 93 6456 127
rect 6410 81 6456 93
rect 6536 127 6582 139
rect 6536 93 6542 127
rect 6576 93 6582 127
rect 6536 52 6582 93
rect 7106 127 7152 340
rect 7211 288 7275 340
rect 7561 288 7567 340
rect 7619 288 7625 340
rect 7220 254 7266 288
rect 7220 243 7310 254
rect 7220 234 7239 243
rect 7220 200 7232 234
rect 7220 191 7239 200
rect 7291 191 7310 243
rect 7220 180 7310 191
rect 7106 93 7112 127
rect 7146 93 7152 127
rect 7106 81 7152 93
rect 7232 127 7278 139
rect 7232 93 7238 127
rect 7272 93 7278 127
rect 7232 52 7278 93
rect 7570 127 7616 288
rect 7570 93 7576 127
rect 7610 93 7616 127
rect 7570 81 7616 93
rect 0 0 7772 52
<< via1 >>
rect 47 234 99 243
rect 47 200 74 234
rect 74 200 99 234
rect 47 191 99 200
rect 3295 234 3347 243
rect 3295 200 3322 234
rect 3322 200 3347 234
rect 3295 191 3347 200
rect 7567 288 7619 340
rect 7239 234 7291 243
rect 7239 200 7266 234
rect 7266 200 7291 234
rect 7239 191 7291 200
<< metal2 >>
rect 7567 340 7619 346
rect 7567 282 7619 288
rect 47 243 99 249
rect 47 185 99 191
rect 3295 243 3347 249
rect 3295 185 3347 191
rect 7239 243 7291 249
rect 7239 185 7291 191
rect 59 88 87 185
rect 3307 156 3335 185
rect 7251 156 7279 185
rect 3307 128 7279 156
rect 7579 88 7607 282
rect 59 60 7607 88
<< labels >>
rlabel metal1 0 0 7772 52 0 VSS
port 1 nsew
rlabel metal1 664 368 728 420 0 VBB
port 2 nsew
rlabel metal1 7211 288 7275 340 0 CLK
port 3 nsew
rlabel metal1 146 288 192 340 0 P1
port 4 nsew
rlabel metal1 378 288 424 340 0 P1B
port 5 nsew
rlabel metal1 1074 288 1120 340 0 D11
port 6 nsew
rlabel metal1 1770 288 1816 340 0 D12
port 7 nsew
rlabel metal1 2466 288 2512 340 0 D13
port 8 nsew
rlabel metal1 3162 288 3208 340 0 F1
port 9 nsew
rlabel metal1 3394 288 3440 340 0 CLKB
port 10 nsew
rlabel metal1 3858 288 3904 340 0 A2
port 11 nsew
rlabel metal1 4090 288 4136 340 0 P2
port 12 nsew
rlabel metal1 4322 288 4368 340 0 P2B
port 13 nsew
rlabel metal1 5018 288 5064 340 0 D21
port 14 nsew
rlabel metal1 5714 288 5760 340 0 D22
port 15 nsew
rlabel metal1 6410 288 6456 340 0 D23
port 16 nsew
rlabel metal1 7106 288 7152 340 0 F2
port 17 nsew
rlabel via1 7570 288 7616 340 0 A1
port 18 nsew
<< properties >>
string FIXED_BBOX 0 0 7772 470
string generator leaves/nonoverlap_n.tcl
<< end >>
