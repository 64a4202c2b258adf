magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 3128 1280
<< pmos >>
rect 323 68 373 152
rect 555 68 605 152
rect 1019 68 1069 152
rect 1574 128 1974 328
rect 2558 128 2958 328
<< pmoslvt >>
rect 1240 128 1324 928
rect 2224 128 2308 928
<< pdiff >>
rect 1240 976 1324 988
rect 1240 942 1260 976
rect 1304 942 1324 976
rect 1240 928 1324 942
rect 2224 976 2308 988
rect 2224 942 2244 976
rect 2288 942 2308 976
rect 2224 928 2308 942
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
rect 1574 376 1974 388
rect 1574 342 1594 376
rect 1954 342 1974 376
rect 1574 328 1974 342
rect 2558 376 2958 388
rect 2558 342 2578 376
rect 2938 342 2958 376
rect 2558 328 2958 342
rect 1069 93 1080 127
rect 1114 93 1122 127
rect 1069 68 1122 93
rect 1240 114 1324 128
rect 1240 80 1260 114
rect 1304 80 1324 114
rect 1240 68 1324 80
rect 1574 114 1974 128
rect 1574 80 1594 114
rect 1954 80 1974 114
rect 1574 68 1974 80
rect 2224 114 2308 128
rect 2224 80 2244 114
rect 2288 80 2308 114
rect 2224 68 2308 80
rect 2558 114 2958 128
rect 2558 80 2578 114
rect 2938 80 2958 114
rect 2558 68 2958 80
<< pdiffc >>
rect 1260 942 1304 976
rect 2244 942 2288 976
rect 278 93 312 127
rect 384 93 418 127
rect 510 93 544 127
rect 616 93 650 127
rect 974 93 1008 127
rect 1594 342 1954 376
rect 2578 342 2938 376
rect 1080 93 1114 127
rect 1260 80 1304 114
rect 1594 80 1954 114
rect 2244 80 2288 114
rect 2578 80 2938 114
<< poly >>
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
rect 1214 128 1240 928
rect 1324 908 1424 928
rect 1324 148 1374 908
rect 1408 148 1424 908
rect 1324 128 1424 148
rect 1548 128 1574 328
rect 1974 308 2074 328
rect 1974 148 2024 308
rect 2058 148 2074 308
rect 1974 128 2074 148
rect 2198 128 2224 928
rect 2308 908 2408 928
rect 2308 148 2358 908
rect 2392 148 2408 908
rect 2308 128 2408 148
rect 2532 128 2558 328
rect 2958 308 3058 328
rect 2958 148 3008 308
rect 3042 148 3058 308
rect 2958 128 3058 148
rect 323 42 373 68
rect 555 42 605 68
rect 1019 42 1069 68
<< polycont >>
rect 272 200 306 234
rect 504 200 538 234
rect 968 200 1002 234
rect 1374 148 1408 908
rect 2024 148 2058 308
rect 2358 148 2392 908
rect 3008 148 3042 308
<< locali >>
rect 1244 942 1260 976
rect 1304 942 1320 976
rect 2228 942 2244 976
rect 2288 942 2304 976
rect 1374 908 1408 924
rect 272 234 306 250
rect 272 184 306 200
rect 504 234 538 250
rect 504 184 538 200
rect 968 234 1002 250
rect 968 184 1002 200
rect 2358 908 2392 924
rect 1578 342 1594 376
rect 1954 342 1970 376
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
rect 1374 132 1408 148
rect 2024 308 2058 324
rect 2024 132 2058 148
rect 2562 342 2578 376
rect 2938 342 2954 376
rect 2358 132 2392 148
rect 3008 308 3042 324
rect 3008 132 3042 148
rect 1080 77 1114 93
rect 1244 80 1260 114
rect 1304 80 1320 114
rect 1578 80 1594 114
rect 1954 80 1970 114
rect 2228 80 2244 114
rect 2288 80 2304 114
rect 2562 80 2578 114
rect 2938 80 2954 114
<< viali >>
rect 1260 942 1304 976
rect 2244 942 2288 976
rect 272 200 306 234
rect 504 200 538 234
rect 968 200 1002 234
rect 1374 148 1408 908
rect 1594 342 1954 376
rect 278 93 312 127
rect 616 93 650 127
rect 974 93 1008 127
rect 2024 148 2058 308
rect 2358 148 2392 908
rect 2578 342 2938 376
rect 3008 148 3042 308
rect 1080 93 1114 127
rect 1260 80 1304 114
rect 1594 80 1954 114
rect 2244 80 2288 114
rect 2578 80 2938 114
<< metal1 >>
rect 1250 982 1256 985
rect 1248 936 1256 982
rect 1308 982 1314 985
rect 2234 982 2240 985
rect 1250 933 1256 936
rect 1308 936 1316 982
rect 2232 936 2240 982
rect 2292 982 2298 985
rect 1308 933 1314 936
rect 2234 933 2240 936
rect 2292 936 2300 982
rect 2292 933 2298 936
rect 1368 908 1414 920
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
rect 1368 148 1374 908
rect 1408 148 1414 908
rect 2352 908 2398 920
rect 2018 498 2064 502
rect 2009 446 2015 498
rect 2067 446 2073 498
rect 1074 81 1120 93
rect 1248 114 1316 120
rect 1248 80 1260 114
rect 1304 80 1316 114
rect 1248 52 1316 80
rect 1368 52 1414 148
rect 1494 376 1966 382
rect 1494 342 1594 376
rect 1954 342 1966 376
rect 1494 336 1966 342
rect 1494 52 1540 336
rect 2018 308 2064 446
rect 2018 148 2024 308
rect 2058 148 2064 308
rect 2018 136 2064 148
rect 2352 148 2358 908
rect 2392 148 2398 908
rect 3002 498 3048 502
rect 2993 446 2999 498
rect 3051 446 3057 498
rect 1582 114 1966 120
rect 1582 80 1594 114
rect 1954 80 1966 114
rect 1582 52 1966 80
rect 2232 114 2300 120
rect 2232 80 2244 114
rect 2288 80 2300 114
rect 2232 52 2300 80
rect 2352 52 2398 148
rect 2478 376 2950 382
rect 2478 342 2578 376
rect 2938 342 2950 376
rect 2478 336 2950 342
rect 2478 52 2524 336
rect 3002 308 3048 446
rect 3002 148 3008 308
rect 3042 148 3048 308
rect 3002 136 3048 148
rect 2566 114 2950 120
rect 2566 80 2578 114
rect 2938 80 2950 114
rect 2566 52 2950 80
rect 0 0 3128 52
<< via1 >>
rect 1256 976 1308 985
rect 1256 942 1260 976
rect 1260 942 1304 976
rect 1304 942 1308 976
rect 1256 933 1308 942
rect 2240 976 2292 985
rect 2240 942 2244 976
rect 2244 942 2288 976
rect 2288 942 2292 976
rect 2240 933 2292 942
rect 143 288 195 340
rect 511 234 563 243
rect 511 200 538 234
rect 538 200 563 234
rect 511 191 563 200
rect 839 288 891 340
rect 2015 446 2067 498
rect 2999 446 3051 498
<< metal2 >>
rect 155 1180 3039 1208
rect 155 346 183 1180
rect 523 1080 2055 1108
rect 143 340 195 346
rect 143 282 195 288
rect 523 249 551 1080
rect 851 346 879 1080
rect 1268 991 1296 1080
rect 1256 985 1308 991
rect 1256 927 1308 933
rect 2027 504 2055 1080
rect 2252 991 2280 1180
rect 2240 985 2292 991
rect 2240 927 2292 933
rect 3011 504 3039 1180
rect 2015 498 2067 504
rect 2015 440 2067 446
rect 2999 498 3051 504
rect 2999 440 3051 446
rect 839 340 891 346
rect 839 282 891 288
rect 511 243 563 249
rect 511 185 563 191
<< labels >>
rlabel via1 146 288 192 340 0 TA
port 1 nsew
rlabel metal1 0 0 3128 52 0 VBB
port 2 nsew
rlabel via1 842 288 888 340 0 TB
port 3 nsew
rlabel metal1 610 288 656 340 0 RUN
port 4 nsew
rlabel metal1 1074 288 1120 340 0 STOP
port 5 nsew
<< properties >>
string FIXED_BBOX 0 0 3128 1280
string generator leaves/detector_p.tcl
<< end >>
