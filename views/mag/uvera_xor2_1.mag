magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 682 582
<< ndiff >>
rect 27 47 80 59
rect 110 47 171 99
rect 201 47 257 59
rect 287 47 343 177
rect 373 47 534 59
rect 564 47 617 59
rect 27 59 35 93
rect 69 59 80 93
rect 201 59 212 93
rect 246 59 257 93
rect 373 59 489 93
rect 523 59 534 93
rect 564 59 575 93
rect 609 59 617 93
rect 27 93 80 177
rect 201 93 257 177
rect 373 93 534 177
rect 564 93 617 177
rect 110 99 121 133
rect 155 99 171 133
rect 110 133 171 177
<< ndiffc >>
rect 35 59 69 93
rect 212 59 246 93
rect 489 59 523 93
rect 575 59 609 93
rect 121 99 155 133
<< pdiff >>
rect 27 297 80 374
rect 110 297 171 497
rect 201 297 257 380
rect 287 297 343 374
rect 373 297 426 451
rect 481 297 534 374
rect 564 297 617 374
rect 27 374 35 408
rect 69 374 80 408
rect 287 374 298 408
rect 332 374 343 408
rect 481 374 489 408
rect 523 374 534 408
rect 564 374 575 408
rect 609 374 617 408
rect 201 380 212 414
rect 246 380 257 414
rect 27 408 80 442
rect 287 408 343 442
rect 481 408 534 442
rect 564 408 617 442
rect 201 414 257 448
rect 27 442 35 476
rect 69 442 80 476
rect 287 442 298 476
rect 332 442 343 476
rect 481 442 489 476
rect 523 442 534 476
rect 564 442 575 476
rect 609 442 617 476
rect 201 448 212 482
rect 246 448 257 482
rect 373 451 384 485
rect 418 451 426 485
rect 27 476 80 497
rect 287 476 343 497
rect 481 476 534 497
rect 564 476 617 497
rect 201 482 257 497
rect 373 485 426 497
<< pdiffc >>
rect 35 374 69 408
rect 298 374 332 408
rect 489 374 523 408
rect 575 374 609 408
rect 212 380 246 414
rect 35 442 69 476
rect 298 442 332 476
rect 489 442 523 476
rect 575 442 609 476
rect 212 448 246 482
rect 384 451 418 485
<< poly >>
rect 80 21 110 47
rect 171 21 201 47
rect 257 21 287 47
rect 343 21 373 47
rect 534 21 564 47
rect 80 177 110 199
rect 171 177 201 199
rect 257 177 287 199
rect 343 177 373 199
rect 534 177 564 215
rect 75 199 129 215
rect 171 199 287 215
rect 331 199 385 215
rect 427 199 481 215
rect 75 215 85 249
rect 119 215 129 249
rect 171 215 212 249
rect 246 215 287 249
rect 331 215 341 249
rect 375 215 385 249
rect 427 215 437 249
rect 471 215 564 249
rect 75 249 129 265
rect 171 249 287 265
rect 331 249 385 265
rect 427 249 481 265
rect 534 249 564 297
rect 80 265 110 297
rect 171 265 201 297
rect 257 265 287 297
rect 343 265 373 297
rect 80 497 110 523
rect 171 497 201 523
rect 257 497 287 523
rect 343 497 373 523
rect 534 497 564 523
<< polycont >>
rect 85 215 119 249
rect 212 215 246 249
rect 341 215 375 249
rect 437 215 471 249
<< scnmos >>
rect 80 47 110 177
rect 171 47 201 177
rect 257 47 287 177
rect 343 47 373 177
rect 534 47 564 177
<< scpmoshvt >>
rect 80 297 110 497
rect 171 297 201 497
rect 257 297 287 497
rect 343 297 373 497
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
rect 19 17 85 59
rect 196 17 262 59
rect 575 17 609 59
rect 19 59 35 93
rect 69 59 85 93
rect 196 59 212 93
rect 246 59 262 93
rect 473 59 489 93
rect 523 59 539 93
rect 121 83 155 99
rect 505 93 539 289
rect 575 93 609 109
rect 17 127 121 133
rect 155 127 471 133
rect 17 133 471 161
rect 17 161 51 358
rect 437 161 471 215
rect 85 199 119 215
rect 196 215 212 249
rect 246 215 262 249
rect 325 215 341 249
rect 375 215 391 249
rect 85 249 119 289
rect 196 249 262 255
rect 325 249 391 289
rect 437 249 471 265
rect 85 289 391 323
rect 505 289 609 323
rect 575 323 609 357
rect 575 357 615 374
rect 17 358 69 374
rect 298 358 332 374
rect 489 358 523 374
rect 212 364 246 380
rect 17 374 35 408
rect 609 374 615 391
rect 332 383 489 408
rect 17 408 69 442
rect 298 408 523 417
rect 575 408 609 442
rect 212 414 246 448
rect 298 417 332 442
rect 489 417 523 442
rect 17 442 35 476
rect 368 451 384 485
rect 418 451 434 485
rect 17 476 69 492
rect 298 476 332 492
rect 489 476 523 492
rect 575 476 609 492
rect 212 482 246 527
rect 368 485 434 527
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
