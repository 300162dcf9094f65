magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1418 827
<< ndiff >>
rect 40 47 100 68
rect 130 47 184 59
rect 362 47 422 68
rect 452 47 652 68
rect 682 47 744 68
rect 774 47 834 68
rect 1190 47 1250 68
rect 1280 47 1340 68
rect 130 59 215 68
rect 245 59 305 68
rect 891 59 951 68
rect 981 59 1043 68
rect 1073 59 1133 68
rect 40 68 52 102
rect 86 68 100 102
rect 130 68 167 102
rect 201 68 215 102
rect 245 68 259 102
rect 293 68 305 102
rect 362 68 374 102
rect 408 68 422 102
rect 452 68 466 102
rect 500 68 652 102
rect 682 68 696 102
rect 730 68 744 102
rect 774 68 788 102
rect 822 68 834 102
rect 891 68 903 102
rect 937 68 951 102
rect 981 68 995 102
rect 1029 68 1043 102
rect 1073 68 1087 102
rect 1121 68 1133 102
rect 1190 68 1202 102
rect 1236 68 1250 102
rect 1280 68 1294 102
rect 1328 68 1340 102
rect 40 102 100 131
rect 130 102 215 131
rect 245 102 305 131
rect 362 102 422 131
rect 452 102 652 131
rect 682 102 744 131
rect 774 102 834 131
rect 891 102 951 131
rect 981 102 1043 131
rect 1073 102 1133 131
rect 1190 102 1250 131
rect 1280 102 1340 131
rect 868 911 928 986
rect 958 911 1018 986
rect 40 957 100 986
rect 130 957 215 1029
rect 245 957 330 986
rect 360 957 422 1041
rect 452 957 514 986
rect 544 957 721 986
rect 751 957 811 986
rect 40 986 52 1020
rect 86 986 100 1020
rect 245 986 259 1020
rect 293 986 330 1020
rect 452 986 466 1020
rect 500 986 514 1020
rect 544 986 604 1020
rect 638 986 721 1020
rect 751 986 765 1020
rect 799 986 811 1020
rect 868 986 880 1020
rect 914 986 928 1020
rect 958 986 972 1020
rect 1006 986 1018 1020
rect 40 1020 100 1041
rect 245 1020 330 1029
rect 452 1020 514 1041
rect 544 1020 721 1041
rect 751 1020 811 1041
rect 868 1020 928 1041
rect 958 1020 1018 1041
rect 130 1029 184 1041
rect 276 1029 330 1041
<< ndiffc >>
rect 52 68 86 102
rect 167 68 201 102
rect 259 68 293 102
rect 374 68 408 102
rect 466 68 500 102
rect 696 68 730 102
rect 788 68 822 102
rect 903 68 937 102
rect 995 68 1029 102
rect 1087 68 1121 102
rect 1202 68 1236 102
rect 1294 68 1328 102
rect 52 986 86 1020
rect 259 986 293 1020
rect 466 986 500 1020
rect 604 986 638 1020
rect 765 986 799 1020
rect 880 986 914 1020
rect 972 986 1006 1020
<< pdiff >>
rect 598 329 652 413
rect 682 329 744 442
rect 774 329 851 413
rect 161 369 215 413
rect 245 369 305 442
rect 40 413 100 442
rect 130 413 215 442
rect 362 413 422 442
rect 452 413 537 442
rect 567 413 652 442
rect 774 413 951 442
rect 981 413 1041 442
rect 1190 413 1250 442
rect 1280 413 1340 442
rect 40 442 52 476
rect 86 442 100 476
rect 130 442 144 476
rect 178 442 215 476
rect 245 442 259 476
rect 293 442 305 476
rect 362 442 374 476
rect 408 442 422 476
rect 452 442 489 476
rect 523 442 537 476
rect 567 442 581 476
rect 615 442 652 476
rect 682 442 696 476
rect 730 442 744 476
rect 774 442 834 476
rect 868 442 951 476
rect 981 442 995 476
rect 1029 442 1041 476
rect 1190 442 1202 476
rect 1236 442 1250 476
rect 1280 442 1294 476
rect 1328 442 1340 476
rect 40 476 100 497
rect 130 476 215 497
rect 245 476 305 497
rect 362 476 422 497
rect 452 476 537 497
rect 567 476 652 497
rect 682 476 744 497
rect 774 476 951 497
rect 981 476 1041 497
rect 1190 476 1250 497
rect 1280 476 1340 497
rect 40 591 100 612
rect 130 591 215 612
rect 245 591 305 612
rect 362 591 422 612
rect 452 591 514 612
rect 544 591 604 612
rect 661 591 721 612
rect 751 591 811 612
rect 868 591 928 612
rect 958 591 1018 612
rect 40 612 52 646
rect 86 612 100 646
rect 130 612 167 646
rect 201 612 215 646
rect 245 612 259 646
rect 293 612 305 646
rect 362 612 374 646
rect 408 612 422 646
rect 452 612 466 646
rect 500 612 514 646
rect 544 612 558 646
rect 592 612 604 646
rect 661 612 673 646
rect 707 612 721 646
rect 751 612 765 646
rect 799 612 811 646
rect 868 612 880 646
rect 914 612 928 646
rect 958 612 972 646
rect 1006 612 1018 646
rect 40 646 100 759
rect 130 646 215 675
rect 245 646 305 675
rect 362 646 422 675
rect 452 646 514 675
rect 544 646 604 675
rect 661 646 721 759
rect 751 646 811 759
rect 868 646 928 680
rect 958 646 1018 767
rect 130 675 184 759
rect 868 680 880 714
rect 914 680 928 714
rect 868 714 928 767
<< pdiffc >>
rect 52 442 86 476
rect 144 442 178 476
rect 259 442 293 476
rect 374 442 408 476
rect 489 442 523 476
rect 581 442 615 476
rect 696 442 730 476
rect 834 442 868 476
rect 995 442 1029 476
rect 1202 442 1236 476
rect 1294 442 1328 476
rect 52 612 86 646
rect 167 612 201 646
rect 259 612 293 646
rect 374 612 408 646
rect 466 612 500 646
rect 558 612 592 646
rect 673 612 707 646
rect 765 612 799 646
rect 880 612 914 646
rect 972 612 1006 646
rect 880 680 914 714
<< poly >>
rect 100 21 130 47
rect 422 21 452 47
rect 652 21 682 47
rect 744 21 774 47
rect 1250 21 1280 47
rect 215 33 245 59
rect 951 33 981 59
rect 1043 33 1073 59
rect 100 131 130 222
rect 215 131 245 369
rect 422 131 452 222
rect 652 131 682 222
rect 744 131 774 222
rect 951 131 981 148
rect 1043 131 1073 148
rect 1250 131 1280 222
rect 951 148 1073 178
rect 951 178 981 222
rect 88 222 142 238
rect 410 222 464 238
rect 525 222 579 238
rect 640 222 694 238
rect 736 222 790 238
rect 939 222 993 238
rect 1238 222 1292 238
rect 88 238 98 272
rect 132 238 142 272
rect 410 238 420 272
rect 454 238 464 272
rect 525 238 535 272
rect 569 238 579 272
rect 640 238 650 272
rect 684 238 694 272
rect 736 238 746 272
rect 780 238 790 272
rect 939 238 949 272
rect 983 238 993 272
rect 1238 238 1248 272
rect 1282 238 1292 272
rect 88 272 142 288
rect 410 272 464 288
rect 525 272 579 288
rect 640 272 694 288
rect 736 272 790 288
rect 939 272 993 288
rect 1238 272 1292 288
rect 100 288 130 413
rect 422 288 452 413
rect 537 288 567 413
rect 652 288 682 329
rect 744 288 774 329
rect 951 288 981 413
rect 1250 288 1280 413
rect 100 497 130 591
rect 215 497 245 591
rect 422 497 452 591
rect 537 497 567 523
rect 652 497 682 523
rect 744 497 774 523
rect 951 497 981 523
rect 1250 497 1280 523
rect 514 565 544 591
rect 721 565 751 591
rect 928 565 958 591
rect 215 675 245 800
rect 422 675 452 957
rect 514 675 544 800
rect 100 759 130 957
rect 721 759 751 800
rect 928 767 958 800
rect 203 800 257 816
rect 318 800 372 816
rect 502 800 556 816
rect 709 800 763 816
rect 916 800 970 816
rect 203 816 213 850
rect 247 816 257 850
rect 318 816 328 850
rect 362 816 372 850
rect 502 816 512 850
rect 546 816 556 850
rect 709 816 719 850
rect 753 816 763 850
rect 916 816 926 850
rect 960 816 970 850
rect 203 850 257 866
rect 318 850 372 866
rect 502 850 556 866
rect 709 850 763 866
rect 916 850 970 866
rect 215 866 245 957
rect 330 866 360 957
rect 514 866 544 957
rect 721 866 751 957
rect 928 866 958 911
rect 215 1029 245 1055
rect 100 1041 130 1067
rect 330 1041 360 1067
rect 422 1041 452 1067
rect 514 1041 544 1067
rect 721 1041 751 1067
rect 928 1041 958 1067
<< polycont >>
rect 98 238 132 272
rect 420 238 454 272
rect 535 238 569 272
rect 650 238 684 272
rect 746 238 780 272
rect 949 238 983 272
rect 1248 238 1282 272
rect 213 816 247 850
rect 328 816 362 850
rect 512 816 546 850
rect 719 816 753 850
rect 926 816 960 850
<< scnmos >>
rect 100 47 130 131
rect 422 47 452 131
rect 652 47 682 131
rect 744 47 774 131
rect 1250 47 1280 131
rect 215 59 245 131
rect 951 59 981 131
rect 1043 59 1073 131
rect 928 911 958 1041
rect 100 957 130 1041
rect 215 957 245 1029
rect 330 957 360 1041
rect 422 957 452 1041
rect 514 957 544 1041
rect 721 957 751 1041
<< scpmoshvt >>
rect 652 329 682 497
rect 744 329 774 497
rect 215 369 245 497
rect 100 413 130 497
rect 422 413 452 497
rect 537 413 567 497
rect 951 413 981 497
rect 1250 413 1280 497
rect 100 591 130 759
rect 215 591 245 675
rect 422 591 452 675
rect 514 591 544 675
rect 721 591 751 759
rect 928 591 958 767
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1380 17
rect 696 17 730 68
rect 995 17 1029 68
rect 1294 17 1328 68
rect 52 51 86 68
rect 167 51 201 68
rect 259 51 293 68
rect 374 51 408 68
rect 466 51 500 68
rect 788 51 822 68
rect 903 51 937 68
rect 1087 51 1121 68
rect 1202 51 1236 68
rect 29 85 52 102
rect 201 85 224 102
rect 293 85 339 102
rect 443 85 466 102
rect 558 85 661 119
rect 891 85 903 102
rect 1236 85 1259 102
rect 29 102 86 119
rect 167 102 224 119
rect 259 102 339 119
rect 443 102 500 119
rect 696 102 730 119
rect 799 102 822 119
rect 891 102 937 119
rect 995 102 1029 119
rect 1202 102 1259 119
rect 1294 102 1328 119
rect 29 119 63 323
rect 190 119 224 153
rect 305 119 339 153
rect 443 119 477 153
rect 558 119 592 221
rect 627 119 661 153
rect 1225 119 1259 153
rect 190 153 236 187
rect 305 153 477 187
rect 627 153 891 187
rect 1006 153 1052 187
rect 1225 153 1351 187
rect 857 187 937 221
rect 1018 187 1098 221
rect 1317 187 1351 357
rect 167 221 454 238
rect 535 221 592 238
rect 650 221 673 238
rect 742 221 799 238
rect 903 221 983 238
rect 1064 221 1190 255
rect 1248 221 1282 238
rect 167 238 420 255
rect 569 238 592 255
rect 742 238 746 272
rect 780 238 799 272
rect 903 238 949 255
rect 167 255 201 323
rect 454 255 477 272
rect 1156 255 1190 391
rect 1225 255 1248 272
rect 98 272 132 289
rect 420 272 477 289
rect 535 272 569 289
rect 650 272 684 289
rect 742 272 799 289
rect 949 272 983 289
rect 1225 272 1282 289
rect 282 289 351 323
rect 443 289 477 357
rect 765 289 868 323
rect 949 289 1121 323
rect 29 323 201 357
rect 282 323 316 425
rect 834 323 868 357
rect 1087 323 1121 493
rect 29 357 63 425
rect 443 357 799 391
rect 834 357 1018 391
rect 1225 357 1351 391
rect 765 391 799 527
rect 1156 391 1259 425
rect 29 425 86 442
rect 144 425 178 442
rect 259 425 316 442
rect 374 425 408 442
rect 500 425 523 442
rect 592 425 615 442
rect 995 425 1029 442
rect 1202 425 1236 442
rect 1294 425 1328 442
rect 29 442 52 459
rect 293 442 316 459
rect 903 459 995 476
rect 52 476 86 493
rect 144 476 178 527
rect 259 476 293 493
rect 374 476 408 527
rect 489 476 523 493
rect 581 476 615 493
rect 696 476 730 493
rect 834 476 868 493
rect 903 476 1029 493
rect 1202 476 1236 493
rect 1294 476 1328 527
rect 903 493 937 527
rect 1064 493 1121 527
rect 0 527 29 561
rect 63 527 86 561
rect 765 527 937 561
rect 1064 527 1098 731
rect 1294 527 1317 561
rect 1351 527 1380 561
rect 52 561 86 612
rect 374 561 408 612
rect 972 561 1006 612
rect 167 595 201 612
rect 259 595 293 612
rect 466 595 500 612
rect 558 595 592 612
rect 673 595 707 612
rect 765 595 799 612
rect 880 595 914 612
rect 293 629 316 646
rect 443 629 466 646
rect 52 646 86 663
rect 167 646 201 663
rect 259 646 316 663
rect 374 646 408 663
rect 443 646 500 663
rect 558 646 592 663
rect 673 646 707 731
rect 880 646 914 680
rect 972 646 1006 663
rect 167 663 224 697
rect 282 663 316 697
rect 443 663 477 697
rect 558 663 615 697
rect 190 697 213 731
rect 282 697 477 731
rect 650 731 822 765
rect 857 731 914 765
rect 1018 731 1098 765
rect 431 765 477 799
rect 627 765 684 799
rect 788 765 822 833
rect 857 765 891 799
rect 1018 765 1052 901
rect 213 799 247 816
rect 328 799 362 816
rect 443 799 661 816
rect 719 799 753 816
rect 926 799 960 816
rect 443 816 512 833
rect 546 816 661 833
rect 247 833 328 850
rect 362 833 408 850
rect 788 833 926 850
rect 213 850 408 867
rect 512 850 546 867
rect 788 850 960 867
rect 374 867 477 901
rect 443 901 1052 935
rect 52 969 190 986
rect 259 969 293 986
rect 466 969 512 986
rect 604 969 638 986
rect 707 969 799 986
rect 972 969 1006 986
rect 86 986 190 1003
rect 500 986 512 1003
rect 707 986 765 1003
rect 52 1020 86 1037
rect 259 1020 293 1071
rect 466 1020 500 1037
rect 604 1020 638 1071
rect 765 1020 799 1037
rect 880 1020 914 1037
rect 972 1020 1006 1071
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 857 1105
rect 891 1071 949 1105
rect 983 1071 1041 1105
rect 1075 1071 1133 1105
rect 1167 1071 1225 1105
rect 1259 1071 1317 1105
rect 1351 1071 1380 1105
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 374 85 408 119
rect 765 85 799 119
rect 857 85 891 119
rect 1087 85 1121 119
rect 236 153 270 187
rect 972 153 1006 187
rect 98 221 132 255
rect 673 221 707 255
rect 351 289 385 323
rect 1225 289 1259 323
rect 1018 357 1052 391
rect 466 425 500 459
rect 558 425 592 459
rect 696 425 730 459
rect 834 425 868 459
rect 29 527 63 561
rect 144 527 178 561
rect 374 527 408 561
rect 972 527 1006 561
rect 1317 527 1351 561
rect 765 629 799 663
rect 213 697 247 731
rect 581 697 615 731
rect 880 697 914 731
rect 397 765 431 799
rect 627 833 661 867
rect 719 833 753 867
rect 190 969 224 1003
rect 512 969 546 1003
rect 673 969 707 1003
rect 880 969 914 1003
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 673 1071 707 1105
rect 765 1071 799 1105
rect 857 1071 891 1105
rect 949 1071 983 1105
rect 1041 1071 1075 1105
rect 1133 1071 1167 1105
rect 1225 1071 1259 1105
rect 1317 1071 1351 1105
<< metal1 >>
rect 0 -48 1380 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1380 17
rect 0 17 1380 48
rect 362 79 420 85
rect 753 79 811 85
rect 845 79 903 85
rect 1075 79 1133 85
rect 362 85 374 88
rect 408 85 420 119
rect 753 85 765 88
rect 799 85 811 119
rect 845 85 857 119
rect 891 85 903 119
rect 1075 85 1087 119
rect 1121 85 1133 119
rect 101 88 374 116
rect 515 88 765 116
rect 101 116 129 215
rect 362 116 374 119
rect 515 116 543 156
rect 753 116 765 119
rect 362 119 420 125
rect 753 119 811 125
rect 845 119 903 125
rect 1075 119 1133 125
rect 860 125 888 156
rect 1090 125 1118 156
rect 224 147 282 153
rect 960 147 1018 153
rect 224 153 236 187
rect 270 153 282 156
rect 960 153 972 156
rect 1006 153 1018 187
rect 270 156 543 184
rect 584 156 888 184
rect 929 156 972 187
rect 1067 156 1118 184
rect 270 184 282 187
rect 584 184 612 224
rect 1067 184 1095 224
rect 224 187 282 193
rect 929 187 1018 193
rect 929 193 957 224
rect 86 215 144 221
rect 661 215 719 221
rect 86 221 98 255
rect 132 221 144 255
rect 661 221 673 255
rect 707 221 719 224
rect 262 224 612 252
rect 707 224 957 252
rect 1021 224 1095 252
rect 262 252 290 360
rect 707 252 719 255
rect 1021 252 1049 292
rect 86 255 144 261
rect 661 255 719 261
rect 101 261 129 428
rect 339 283 397 289
rect 1213 283 1271 289
rect 339 289 351 323
rect 385 289 397 292
rect 1213 289 1225 292
rect 1259 289 1271 323
rect 385 292 704 320
rect 860 292 1049 320
rect 1090 292 1225 320
rect 385 320 397 323
rect 676 320 704 419
rect 860 320 888 419
rect 1090 320 1118 351
rect 1213 320 1225 323
rect 339 323 397 329
rect 1213 323 1271 329
rect 1006 351 1118 357
rect 1006 357 1018 391
rect 1052 357 1118 388
rect 262 360 589 388
rect 561 388 589 419
rect 1052 388 1064 391
rect 1006 391 1064 397
rect 454 419 512 425
rect 546 419 604 425
rect 676 419 742 425
rect 822 419 888 425
rect 454 425 466 428
rect 500 425 512 459
rect 546 425 558 459
rect 592 425 604 459
rect 676 425 696 456
rect 730 425 742 459
rect 822 425 834 459
rect 868 425 888 456
rect 101 428 466 456
rect 454 456 466 459
rect 684 456 696 459
rect 868 456 880 459
rect 454 459 512 465
rect 546 459 604 465
rect 684 459 742 465
rect 822 459 880 465
rect 0 496 1380 527
rect 0 527 29 561
rect 63 527 144 561
rect 178 527 374 561
rect 408 527 972 561
rect 1006 527 1317 561
rect 1351 527 1380 561
rect 0 561 1380 592
rect 753 623 811 629
rect 753 629 765 632
rect 799 629 811 663
rect 423 632 765 660
rect 423 660 451 700
rect 753 660 765 663
rect 753 663 811 669
rect 201 691 259 697
rect 569 691 627 697
rect 868 691 926 697
rect 201 697 213 731
rect 247 697 259 700
rect 569 697 581 731
rect 615 697 627 731
rect 868 697 880 731
rect 914 697 926 731
rect 247 700 451 728
rect 247 728 259 731
rect 201 731 259 737
rect 569 731 627 737
rect 868 731 926 737
rect 584 737 612 768
rect 883 737 911 963
rect 385 759 443 765
rect 385 765 397 799
rect 431 765 443 799
rect 515 768 750 796
rect 515 796 543 963
rect 722 796 750 827
rect 385 799 443 805
rect 400 805 428 972
rect 615 827 673 833
rect 707 827 765 833
rect 615 833 627 867
rect 661 833 673 867
rect 707 833 719 867
rect 753 833 765 867
rect 615 867 673 873
rect 707 867 765 873
rect 630 873 658 963
rect 178 963 236 969
rect 500 963 558 969
rect 630 963 719 969
rect 868 963 926 969
rect 178 969 190 1003
rect 224 969 236 972
rect 500 969 512 1003
rect 546 969 558 1003
rect 630 969 673 1000
rect 707 969 719 1003
rect 868 969 880 1003
rect 914 969 926 1003
rect 224 972 428 1000
rect 224 1000 236 1003
rect 661 1000 673 1003
rect 178 1003 236 1009
rect 500 1003 558 1009
rect 661 1003 719 1009
rect 868 1003 926 1009
rect 0 1040 1380 1071
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 857 1105
rect 891 1071 949 1105
rect 983 1071 1041 1105
rect 1075 1071 1133 1105
rect 1167 1071 1225 1105
rect 1259 1071 1317 1105
rect 1351 1071 1380 1105
rect 0 1105 1380 1136
<< labels >>
flabel metal1 s 46 0 46 0 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 1380 48 1 VGND
port 3 nsew ground bidirectional abutment
flabel metal1 s 46 544 46 544 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
rlabel metal1 s 0 496 1380 592 1 VPWR
port 6 nsew power bidirectional abutment
flabel metal1 s 46 1088 46 1088 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 1040 1380 1136 1 VGND
port 3 nsew ground bidirectional abutment
flabel nwell s 46 544 46 544 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 46 0 46 0 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel pwell s 46 1088 46 1088 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali s 1225 289 1259 323 0 FreeSans 340 0 0 0 D
port 2 nsew signal input
flabel locali s 305 833 339 867 0 FreeSans 340 0 0 0 CLK
port 1 nsew signal input
flabel locali s 857 765 891 799 0 FreeSans 340 0 0 0 Q
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1380 1088
string LEFclass CORE
string LEFsite uvera_dbl
string LEFsymmetry Y
<< end >>
