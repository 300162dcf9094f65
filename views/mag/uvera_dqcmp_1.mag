magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 682 582
<< ndiff >>
rect 27 47 80 66
rect 110 47 166 70
rect 196 47 252 66
rect 282 47 338 119
rect 368 47 534 70
rect 564 47 617 66
rect 27 66 35 100
rect 69 66 80 100
rect 196 66 207 100
rect 241 66 252 100
rect 564 66 575 100
rect 609 66 617 100
rect 110 70 121 104
rect 155 70 166 104
rect 368 70 447 104
rect 481 70 534 104
rect 27 100 80 119
rect 196 100 252 119
rect 564 100 617 119
rect 110 104 166 119
rect 368 104 534 119
<< ndiffc >>
rect 35 66 69 100
rect 207 66 241 100
rect 575 66 609 100
rect 121 70 155 104
rect 447 70 481 104
<< pdiff >>
rect 27 413 80 434
rect 110 413 166 497
rect 196 413 252 434
rect 282 413 338 434
rect 368 413 421 434
rect 481 413 534 434
rect 564 413 617 434
rect 27 434 35 468
rect 69 434 80 468
rect 196 434 207 468
rect 241 434 252 468
rect 282 434 293 468
rect 327 434 338 468
rect 368 434 379 468
rect 413 434 421 468
rect 481 434 489 468
rect 523 434 534 468
rect 564 434 575 468
rect 609 434 617 468
rect 27 468 80 497
rect 196 468 252 497
rect 282 468 338 497
rect 368 468 421 497
rect 481 468 534 497
rect 564 468 617 497
<< pdiffc >>
rect 35 434 69 468
rect 207 434 241 468
rect 293 434 327 468
rect 379 434 413 468
rect 489 434 523 468
rect 575 434 609 468
<< poly >>
rect 80 21 110 47
rect 166 21 196 47
rect 252 21 282 47
rect 338 21 368 47
rect 534 21 564 47
rect 80 119 110 199
rect 166 119 196 199
rect 252 119 282 199
rect 338 119 368 199
rect 534 119 564 199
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
rect 80 265 110 413
rect 166 265 196 413
rect 252 265 282 413
rect 338 265 368 413
rect 534 265 564 413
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
rect 80 47 110 119
rect 166 47 196 119
rect 252 47 282 119
rect 338 47 368 119
rect 534 47 564 119
<< scpmoshvt >>
rect 80 413 110 497
rect 166 413 196 497
rect 252 413 282 497
rect 338 413 368 497
rect 534 413 564 497
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 35 17 69 66
rect 207 17 241 66
rect 575 17 609 66
rect 121 54 155 70
rect 447 54 481 70
rect 35 100 69 116
rect 207 100 241 116
rect 575 100 609 116
rect 447 104 481 289
rect 121 116 155 120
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
rect 575 391 609 434
rect 35 418 69 422
rect 207 418 241 434
rect 293 418 327 422
rect 379 418 413 434
rect 489 418 523 422
rect 35 468 69 484
rect 207 468 241 527
rect 293 468 327 484
rect 379 468 413 527
rect 489 468 523 484
rect 575 468 609 484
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
rect 35 422 69 456
rect 293 422 327 456
rect 489 422 523 456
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
rect 29 122 75 422
rect 526 122 572 218
rect 526 218 532 252
rect 566 218 572 252
rect 526 252 572 264
rect 281 416 535 422
rect 29 422 35 456
rect 69 422 75 456
rect 281 422 293 456
rect 327 422 489 456
rect 523 422 535 456
rect 29 456 75 468
rect 281 456 535 462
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
flabel locali s 213 221 247 255 0 FreeSans 340 0 0 0 D
port 1 nsew signal input
flabel locali s 121 289 155 323 0 FreeSans 340 0 0 0 Q
port 2 nsew signal input
flabel locali s 581 357 615 391 0 FreeSans 340 0 0 0 CHG
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 644 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
