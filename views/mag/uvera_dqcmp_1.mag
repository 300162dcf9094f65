magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 682 582
<< ndiff >>
rect 27 47 80 72
rect 110 47 166 76
rect 196 47 252 72
rect 282 47 338 131
rect 368 47 534 76
rect 564 47 617 72
rect 27 72 35 106
rect 69 72 80 106
rect 196 72 207 106
rect 241 72 252 106
rect 564 72 575 106
rect 609 72 617 106
rect 110 76 121 110
rect 155 76 166 110
rect 368 76 447 110
rect 481 76 534 110
rect 27 106 80 131
rect 196 106 252 131
rect 564 106 617 131
rect 110 110 166 131
rect 368 110 534 131
<< ndiffc >>
rect 35 72 69 106
rect 207 72 241 106
rect 575 72 609 106
rect 121 76 155 110
rect 447 76 481 110
<< pdiff >>
rect 27 369 80 412
rect 110 369 166 497
rect 196 369 252 412
rect 282 369 338 412
rect 368 369 421 412
rect 481 369 534 412
rect 564 369 617 412
rect 27 412 35 446
rect 69 412 80 446
rect 196 412 207 446
rect 241 412 252 446
rect 282 412 293 446
rect 327 412 338 446
rect 368 412 379 446
rect 413 412 421 446
rect 481 412 489 446
rect 523 412 534 446
rect 564 412 575 446
rect 609 412 617 446
rect 27 446 80 497
rect 196 446 252 497
rect 282 446 338 497
rect 368 446 421 497
rect 481 446 534 497
rect 564 446 617 497
<< pdiffc >>
rect 35 412 69 446
rect 207 412 241 446
rect 293 412 327 446
rect 379 412 413 446
rect 489 412 523 446
rect 575 412 609 446
<< poly >>
rect 80 21 110 47
rect 166 21 196 47
rect 252 21 282 47
rect 338 21 368 47
rect 534 21 564 47
rect 80 131 110 199
rect 166 131 196 199
rect 252 131 282 199
rect 338 131 368 199
rect 534 131 564 199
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
rect 80 265 110 369
rect 166 265 196 369
rect 252 265 282 369
rect 338 265 368 369
rect 534 265 564 369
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
rect 80 47 110 131
rect 166 47 196 131
rect 252 47 282 131
rect 338 47 368 131
rect 534 47 564 131
<< scpmoshvt >>
rect 80 369 110 497
rect 166 369 196 497
rect 252 369 282 497
rect 338 369 368 497
rect 534 369 564 497
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 35 17 69 72
rect 207 17 241 72
rect 575 17 609 72
rect 121 60 155 76
rect 447 60 481 76
rect 35 106 69 122
rect 207 106 241 122
rect 575 106 609 122
rect 447 110 481 289
rect 121 116 155 126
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
rect 575 357 615 391
rect 575 391 609 412
rect 35 396 69 412
rect 207 396 241 412
rect 293 396 327 412
rect 379 396 413 412
rect 489 396 523 412
rect 35 446 69 462
rect 207 446 241 527
rect 293 446 327 462
rect 379 446 413 527
rect 489 446 523 462
rect 575 446 609 462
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
rect 121 82 155 116
rect 532 218 566 252
rect 35 412 69 446
rect 293 412 327 446
rect 489 412 523 446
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
rect 29 76 572 82
rect 29 82 121 116
rect 155 82 572 116
rect 29 116 572 122
rect 29 122 75 412
rect 526 122 572 218
rect 526 218 532 252
rect 566 218 572 252
rect 526 252 572 264
rect 281 406 535 412
rect 29 412 35 446
rect 69 412 75 446
rect 281 412 293 446
rect 327 412 489 446
rect 523 412 535 446
rect 29 446 75 458
rect 281 446 535 452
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
port 4 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 644 48 1 VGND
port 4 nsew ground bidirectional abutment
flabel metal1 s 46 544 46 544 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
rlabel metal1 s 0 496 644 592 1 VPWR
port 7 nsew power bidirectional abutment
flabel nwell s 46 544 46 544 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell s 46 0 46 0 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel locali s 213 221 247 255 0 FreeSans 340 0 0 0 D
port 1 nsew signal input
flabel locali s 121 289 155 323 0 FreeSans 340 0 0 0 Q
port 2 nsew signal input
flabel locali s 581 357 615 391 0 FreeSans 340 0 0 0 CHG
port 3 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 644 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
