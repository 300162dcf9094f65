magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 682 582
<< ndiff >>
rect 27 47 80 61
rect 110 47 166 99
rect 196 47 252 61
rect 282 47 338 177
rect 368 47 534 99
rect 564 47 617 61
rect 27 61 35 95
rect 69 61 80 95
rect 196 61 207 95
rect 241 61 252 95
rect 564 61 575 95
rect 609 61 617 95
rect 27 95 80 129
rect 196 95 252 129
rect 564 95 617 129
rect 110 99 121 133
rect 155 99 166 133
rect 368 99 447 133
rect 481 99 534 133
rect 27 129 35 163
rect 69 129 80 163
rect 196 129 207 163
rect 241 129 252 163
rect 564 129 575 163
rect 609 129 617 163
rect 110 133 166 177
rect 368 133 534 177
rect 27 163 80 177
rect 196 163 252 177
rect 564 163 617 177
<< ndiffc >>
rect 35 61 69 95
rect 207 61 241 95
rect 575 61 609 95
rect 121 99 155 133
rect 447 99 481 133
rect 35 129 69 163
rect 207 129 241 163
rect 575 129 609 163
<< pdiff >>
rect 27 297 80 374
rect 110 297 166 497
rect 196 297 252 374
rect 282 297 338 374
rect 368 297 421 374
rect 481 297 534 374
rect 564 297 617 374
rect 27 374 35 408
rect 69 374 80 408
rect 196 374 207 408
rect 241 374 252 408
rect 282 374 293 408
rect 327 374 338 408
rect 368 374 379 408
rect 413 374 421 408
rect 481 374 489 408
rect 523 374 534 408
rect 564 374 575 408
rect 609 374 617 408
rect 27 408 80 442
rect 196 408 252 442
rect 282 408 338 442
rect 368 408 421 442
rect 481 408 534 442
rect 564 408 617 442
rect 27 442 35 476
rect 69 442 80 476
rect 196 442 207 476
rect 241 442 252 476
rect 282 442 293 476
rect 327 442 338 476
rect 368 442 379 476
rect 413 442 421 476
rect 481 442 489 476
rect 523 442 534 476
rect 564 442 575 476
rect 609 442 617 476
rect 27 476 80 497
rect 196 476 252 497
rect 282 476 338 497
rect 368 476 421 497
rect 481 476 534 497
rect 564 476 617 497
<< pdiffc >>
rect 35 374 69 408
rect 207 374 241 408
rect 293 374 327 408
rect 379 374 413 408
rect 489 374 523 408
rect 575 374 609 408
rect 35 442 69 476
rect 207 442 241 476
rect 293 442 327 476
rect 379 442 413 476
rect 489 442 523 476
rect 575 442 609 476
<< poly >>
rect 80 21 110 47
rect 166 21 196 47
rect 252 21 282 47
rect 338 21 368 47
rect 534 21 564 47
rect 80 177 110 199
rect 166 177 196 199
rect 252 177 282 199
rect 338 177 368 199
rect 534 177 564 199
rect 68 199 122 215
rect 166 199 282 215
rect 326 199 380 215
rect 522 199 576 215
rect 68 215 78 249
rect 112 215 122 249
rect 166 215 207 249
rect 241 215 282 249
rect 326 215 336 249
rect 370 215 380 249
rect 522 215 532 249
rect 566 215 576 249
rect 68 249 122 265
rect 166 249 282 265
rect 326 249 380 265
rect 522 249 576 265
rect 80 265 110 297
rect 166 265 196 297
rect 252 265 282 297
rect 338 265 368 297
rect 534 265 564 297
rect 80 497 110 523
rect 166 497 196 523
rect 252 497 282 523
rect 338 497 368 523
rect 534 497 564 523
<< polycont >>
rect 78 215 112 249
rect 207 215 241 249
rect 336 215 370 249
rect 532 215 566 249
<< scnmos >>
rect 80 47 110 177
rect 166 47 196 177
rect 252 47 282 177
rect 338 47 368 177
rect 534 47 564 177
<< scpmoshvt >>
rect 80 297 110 497
rect 166 297 196 497
rect 252 297 282 497
rect 338 297 368 497
rect 534 297 564 497
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 35 17 69 61
rect 207 17 241 61
rect 575 17 609 61
rect 447 83 481 99
rect 35 95 69 129
rect 207 95 241 129
rect 575 95 609 129
rect 121 133 155 149
rect 447 133 481 289
rect 35 163 69 179
rect 207 163 241 179
rect 575 163 609 179
rect 62 215 78 249
rect 112 215 128 249
rect 191 215 207 249
rect 241 215 257 249
rect 320 215 336 249
rect 370 215 386 249
rect 516 215 532 252
rect 566 215 582 252
rect 62 249 128 255
rect 191 249 257 255
rect 320 249 386 255
rect 516 252 582 255
rect 94 255 128 289
rect 352 255 386 289
rect 94 289 386 323
rect 447 289 609 323
rect 575 323 609 357
rect 575 357 615 374
rect 35 358 69 374
rect 207 358 241 374
rect 293 358 327 374
rect 379 358 413 374
rect 489 358 523 374
rect 609 374 615 391
rect 207 408 241 442
rect 379 408 413 442
rect 575 408 609 442
rect 35 476 69 492
rect 207 476 241 527
rect 293 476 327 492
rect 379 476 413 527
rect 489 476 523 492
rect 575 476 609 492
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 121 83 155 117
rect 532 218 566 252
rect 35 408 69 442
rect 293 408 327 442
rect 489 408 523 442
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
<< metal1 >>
rect 0 -48 644 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 17 644 48
rect 29 77 572 83
rect 29 83 121 117
rect 155 83 572 117
rect 29 117 572 123
rect 29 123 75 408
rect 526 123 572 218
rect 526 218 532 252
rect 566 218 572 252
rect 526 252 572 264
rect 281 402 535 408
rect 29 408 35 442
rect 69 408 75 442
rect 281 408 293 442
rect 327 408 489 442
rect 523 408 535 442
rect 29 442 75 454
rect 281 442 535 448
rect 0 496 644 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 0 561 644 592
<< labels >>
flabel metal1 s 46 0 46 0 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 644 48 1 VGND
port 3 nsew ground bidirectional abutment
flabel metal1 s 46 544 46 544 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
rlabel metal1 s 0 496 644 592 1 VPWR
port 6 nsew power bidirectional abutment
flabel nwell s 46 544 46 544 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 46 0 46 0 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali s 213 221 247 255 0 FreeSans 340 0 0 0 A
port 1 nsew signal input
flabel locali s 121 289 155 323 0 FreeSans 340 0 0 0 B
port 2 nsew signal input
flabel locali s 581 357 615 391 0 FreeSans 340 0 0 0 X
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 644 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
