magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 464 444
<< pmos >>
rect 91 68 141 236
rect 323 68 373 236
<< pdiff >>
rect 38 211 91 236
rect 38 177 46 211
rect 80 177 91 211
rect 38 127 91 177
rect 38 93 46 127
rect 80 93 91 127
rect 38 68 91 93
rect 141 211 194 236
rect 141 177 152 211
rect 186 177 194 211
rect 141 127 194 177
rect 141 93 152 127
rect 186 93 194 127
rect 141 68 194 93
rect 270 211 323 236
rect 270 177 278 211
rect 312 177 323 211
rect 270 127 323 177
rect 270 93 278 127
rect 312 93 323 127
rect 270 68 323 93
rect 373 211 426 236
rect 373 177 384 211
rect 418 177 426 211
rect 373 127 426 177
rect 373 93 384 127
rect 418 93 426 127
rect 373 68 426 93
<< pdiffc >>
rect 46 177 80 211
rect 46 93 80 127
rect 152 177 186 211
rect 152 93 186 127
rect 278 177 312 211
rect 278 93 312 127
rect 384 177 418 211
rect 384 93 418 127
<< poly >>
rect 24 318 141 328
rect 24 284 40 318
rect 74 284 141 318
rect 24 274 141 284
rect 256 318 373 328
rect 256 284 272 318
rect 306 284 373 318
rect 256 274 373 284
rect 91 236 141 274
rect 323 236 373 274
rect 91 42 141 68
rect 323 42 373 68
<< polycont >>
rect 40 284 74 318
rect 272 284 306 318
<< locali >>
rect 40 318 306 334
rect 74 284 272 318
rect 40 268 306 284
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
<< viali >>
rect 40 284 74 318
rect 46 93 80 127
rect 152 93 186 127
rect 278 93 312 127
rect 384 93 418 127
<< metal1 >>
rect 146 372 424 424
rect 28 318 118 338
rect 28 284 40 318
rect 74 284 118 318
rect 28 264 118 284
rect 40 127 86 139
rect 40 93 46 127
rect 80 93 86 127
rect 40 52 86 93
rect 146 127 192 372
rect 146 93 152 127
rect 186 93 192 127
rect 146 81 192 93
rect 272 127 318 139
rect 272 93 278 127
rect 312 93 318 127
rect 272 52 318 93
rect 378 127 424 372
rect 378 93 384 127
rect 418 93 424 127
rect 378 81 424 93
rect 0 0 464 52
<< labels >>
rlabel metal1 0 0 464 52 0 VDRV
port 1 nsew
rlabel metal1 28 264 118 338 0 IN
port 2 nsew
rlabel metal1 146 372 192 424 0 OUT
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 464 444
string generator leaves/plate_driver_p.tcl
<< end >>
