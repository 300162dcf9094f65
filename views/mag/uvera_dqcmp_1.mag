magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 682 582
<< ndiff >>
rect 27 47 80 59
rect 110 47 171 70
rect 201 47 257 59
rect 287 47 343 119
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
rect 110 70 121 104
rect 155 70 171 104
rect 27 93 80 119
rect 201 93 257 119
rect 373 93 534 119
rect 564 93 617 119
rect 110 104 171 119
<< ndiffc >>
rect 35 59 69 93
rect 212 59 246 93
rect 489 59 523 93
rect 575 59 609 93
rect 121 70 155 104
<< pdiff >>
rect 27 413 80 434
rect 110 413 171 497
rect 201 413 257 440
rect 287 413 343 434
rect 373 413 426 451
rect 481 413 534 434
rect 564 413 617 434
rect 27 434 35 468
rect 69 434 80 468
rect 287 434 298 468
rect 332 434 343 468
rect 481 434 489 468
rect 523 434 534 468
rect 564 434 575 468
rect 609 434 617 468
rect 201 440 212 474
rect 246 440 257 474
rect 373 451 384 485
rect 418 451 426 485
rect 27 468 80 497
rect 287 468 343 497
rect 481 468 534 497
rect 564 468 617 497
rect 201 474 257 497
rect 373 485 426 497
<< pdiffc >>
rect 35 434 69 468
rect 298 434 332 468
rect 489 434 523 468
rect 575 434 609 468
rect 212 440 246 474
rect 384 451 418 485
<< poly >>
rect 80 21 110 47
rect 171 21 201 47
rect 257 21 287 47
rect 343 21 373 47
rect 534 21 564 47
rect 80 119 110 199
rect 171 119 201 199
rect 257 119 287 199
rect 343 119 373 199
rect 534 119 564 215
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
rect 534 249 564 413
rect 80 265 110 413
rect 171 265 201 413
rect 257 265 287 413
rect 343 265 373 413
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
rect 80 47 110 119
rect 171 47 201 119
rect 257 47 287 119
rect 343 47 373 119
rect 534 47 564 119
<< scpmoshvt >>
rect 80 413 110 497
rect 171 413 201 497
rect 257 413 287 497
rect 343 413 373 497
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
rect 19 17 85 59
rect 196 17 262 59
rect 575 17 609 59
rect 121 54 155 70
rect 19 59 35 93
rect 69 59 85 93
rect 196 59 212 93
rect 246 59 262 93
rect 473 59 489 93
rect 523 59 539 93
rect 505 93 539 289
rect 575 93 609 109
rect 121 104 155 127
rect 17 127 471 161
rect 17 161 51 418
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
rect 575 357 615 391
rect 298 383 523 417
rect 575 391 609 434
rect 298 417 332 434
rect 489 417 523 434
rect 17 418 69 434
rect 212 424 246 440
rect 17 434 35 468
rect 368 451 384 485
rect 418 451 434 485
rect 17 468 69 484
rect 298 468 332 484
rect 489 468 523 484
rect 575 468 609 484
rect 212 474 246 527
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
flabel locali s 213 221 247 255 0 FreeSans 340 0 0 0 Q
port 2 nsew signal input
flabel locali s 121 289 155 323 0 FreeSans 340 0 0 0 D
port 1 nsew signal input
flabel locali s 581 357 615 391 0 FreeSans 340 0 0 0 CHG
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 644 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
