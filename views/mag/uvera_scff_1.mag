magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1142 827
<< ndiff >>
rect 40 47 100 68
rect 130 47 184 59
rect 362 47 422 68
rect 452 47 537 68
rect 567 47 652 68
rect 682 47 742 68
rect 799 47 859 68
rect 889 47 949 68
rect 130 59 215 68
rect 245 59 305 68
rect 40 68 52 102
rect 86 68 100 102
rect 130 68 167 102
rect 201 68 215 102
rect 245 68 259 102
rect 293 68 305 102
rect 362 68 374 102
rect 408 68 422 102
rect 452 68 466 102
rect 500 68 537 102
rect 567 68 581 102
rect 615 68 652 102
rect 682 68 696 102
rect 730 68 742 102
rect 799 68 811 102
rect 845 68 859 102
rect 889 68 903 102
rect 937 68 949 102
rect 40 102 100 131
rect 130 102 215 131
rect 245 102 305 131
rect 362 102 422 131
rect 452 102 537 131
rect 567 102 652 131
rect 682 102 742 131
rect 799 102 859 131
rect 889 102 949 131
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
rect 581 68 615 102
rect 696 68 730 102
rect 811 68 845 102
rect 903 68 937 102
rect 52 986 86 1020
rect 259 986 293 1020
rect 466 986 500 1020
rect 604 986 638 1020
rect 765 986 799 1020
rect 880 986 914 1020
rect 972 986 1006 1020
<< pdiff >>
rect 483 329 537 413
rect 567 329 652 442
rect 682 329 742 442
rect 161 369 215 413
rect 245 369 305 442
rect 40 413 100 442
rect 130 413 215 442
rect 362 413 422 442
rect 452 413 537 442
rect 799 413 859 442
rect 889 413 949 442
rect 40 442 52 476
rect 86 442 100 476
rect 130 442 144 476
rect 178 442 215 476
rect 245 442 259 476
rect 293 442 305 476
rect 362 442 374 476
rect 408 442 422 476
rect 452 442 466 476
rect 500 442 537 476
rect 567 442 581 476
rect 615 442 652 476
rect 682 442 696 476
rect 730 442 742 476
rect 799 442 811 476
rect 845 442 859 476
rect 889 442 903 476
rect 937 442 949 476
rect 40 476 100 497
rect 130 476 215 497
rect 245 476 305 497
rect 362 476 422 497
rect 452 476 537 497
rect 567 476 652 497
rect 682 476 742 497
rect 799 476 859 497
rect 889 476 949 497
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
rect 466 442 500 476
rect 581 442 615 476
rect 696 442 730 476
rect 811 442 845 476
rect 903 442 937 476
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
rect 537 21 567 47
rect 652 21 682 47
rect 859 21 889 47
rect 215 33 245 59
rect 100 131 130 222
rect 215 131 245 369
rect 422 131 452 222
rect 537 131 567 222
rect 652 131 682 222
rect 859 131 889 222
rect 88 222 142 238
rect 410 222 464 238
rect 525 222 579 238
rect 640 222 694 238
rect 847 222 901 238
rect 88 238 98 272
rect 132 238 142 272
rect 410 238 420 272
rect 454 238 464 272
rect 525 238 535 272
rect 569 238 579 272
rect 640 238 650 272
rect 684 238 694 272
rect 847 238 857 272
rect 891 238 901 272
rect 88 272 142 288
rect 410 272 464 288
rect 525 272 579 288
rect 640 272 694 288
rect 847 272 901 288
rect 100 288 130 413
rect 422 288 452 413
rect 537 288 567 329
rect 652 288 682 329
rect 859 288 889 413
rect 100 497 130 591
rect 215 497 245 591
rect 422 497 452 591
rect 537 497 567 523
rect 652 497 682 523
rect 859 497 889 523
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
rect 857 238 891 272
rect 213 816 247 850
rect 328 816 362 850
rect 512 816 546 850
rect 719 816 753 850
rect 926 816 960 850
<< scnmos >>
rect 100 47 130 131
rect 422 47 452 131
rect 537 47 567 131
rect 652 47 682 131
rect 859 47 889 131
rect 215 59 245 131
rect 928 911 958 1041
rect 100 957 130 1041
rect 215 957 245 1029
rect 330 957 360 1041
rect 422 957 452 1041
rect 514 957 544 1041
rect 721 957 751 1041
<< scpmoshvt >>
rect 537 329 567 497
rect 652 329 682 497
rect 215 369 245 497
rect 100 413 130 497
rect 422 413 452 497
rect 859 413 889 497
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
rect 1075 -17 1104 17
rect 581 17 615 68
rect 903 17 937 68
rect 52 51 86 68
rect 167 51 201 68
rect 259 51 293 68
rect 374 51 408 68
rect 466 51 500 68
rect 696 51 730 68
rect 811 51 845 68
rect 29 85 52 102
rect 328 85 374 102
rect 500 85 523 102
rect 684 85 696 102
rect 845 85 868 102
rect 29 102 86 119
rect 167 102 190 119
rect 259 102 293 153
rect 328 102 408 119
rect 466 102 523 119
rect 581 102 615 119
rect 684 102 730 119
rect 811 102 868 119
rect 903 102 937 119
rect 29 119 63 357
rect 328 119 362 221
rect 489 119 546 153
rect 834 119 868 153
rect 132 153 293 187
rect 512 153 558 187
rect 834 153 983 187
rect 949 187 983 357
rect 98 221 362 238
rect 420 221 466 238
rect 535 221 569 238
rect 650 221 891 238
rect 132 238 362 255
rect 454 238 466 255
rect 684 238 857 255
rect 569 255 615 272
rect 98 272 132 289
rect 420 272 454 289
rect 535 272 615 289
rect 650 272 684 289
rect 857 272 891 289
rect 98 289 144 323
rect 236 289 454 323
rect 581 289 615 323
rect 719 289 822 323
rect 236 323 270 357
rect 581 323 753 357
rect 788 323 822 357
rect 29 357 270 391
rect 339 357 477 391
rect 788 357 983 391
rect 29 391 63 425
rect 443 391 477 425
rect 788 391 845 425
rect 29 425 86 442
rect 144 425 178 442
rect 247 425 293 442
rect 374 425 408 442
rect 443 425 500 442
rect 569 425 615 442
rect 684 425 730 442
rect 811 425 845 442
rect 903 425 937 442
rect 29 442 52 459
rect 247 442 259 459
rect 443 442 466 459
rect 569 442 581 459
rect 684 442 696 459
rect 52 476 86 493
rect 144 476 178 527
rect 259 476 293 493
rect 374 476 408 527
rect 466 476 500 493
rect 581 476 615 493
rect 696 476 730 493
rect 811 476 845 493
rect 903 476 937 527
rect 0 527 29 561
rect 63 527 86 561
rect 972 527 1041 561
rect 1075 527 1104 561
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
rect 293 629 339 646
rect 443 629 466 646
rect 535 629 558 646
rect 52 646 86 663
rect 167 646 201 697
rect 259 646 339 663
rect 374 646 408 663
rect 443 646 500 663
rect 535 646 592 663
rect 673 646 707 663
rect 776 646 799 663
rect 880 646 914 680
rect 972 646 1006 663
rect 305 663 339 697
rect 443 663 477 697
rect 535 663 569 697
rect 650 663 707 697
rect 167 697 236 731
rect 305 697 477 731
rect 650 697 684 731
rect 857 697 880 714
rect 857 714 914 731
rect 627 731 684 765
rect 857 731 1029 765
rect 558 765 661 799
rect 857 765 891 799
rect 995 765 1029 901
rect 213 799 247 816
rect 328 799 362 816
rect 512 799 592 816
rect 627 799 661 901
rect 719 799 753 816
rect 926 799 960 816
rect 546 816 592 833
rect 247 833 328 850
rect 489 833 512 850
rect 811 833 926 850
rect 213 850 362 867
rect 489 850 546 867
rect 811 850 960 867
rect 466 867 523 901
rect 788 867 845 901
rect 190 901 362 935
rect 397 901 500 935
rect 627 901 707 935
rect 788 901 822 969
rect 903 901 1029 935
rect 52 935 224 969
rect 328 935 431 969
rect 673 935 707 969
rect 903 935 937 969
rect 52 969 86 986
rect 259 969 293 986
rect 466 969 535 986
rect 604 969 638 986
rect 673 969 822 986
rect 880 969 937 986
rect 972 969 1006 986
rect 500 986 535 1003
rect 673 986 765 1003
rect 799 986 822 1003
rect 914 986 937 1003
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
rect 1075 1071 1104 1105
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
rect 190 85 224 119
rect 650 85 684 119
rect 98 153 132 187
rect 558 153 592 187
rect 466 221 500 255
rect 144 289 178 323
rect 305 357 339 391
rect 213 425 247 459
rect 535 425 569 459
rect 650 425 684 459
rect 29 527 63 561
rect 144 527 178 561
rect 374 527 408 561
rect 903 527 937 561
rect 1041 527 1075 561
rect 742 629 776 663
rect 236 697 270 731
rect 535 697 569 731
rect 719 833 753 867
rect 535 969 569 1003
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
<< metal1 >>
rect 0 -48 1104 -17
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
rect 1075 -17 1104 17
rect 0 17 1104 48
rect 178 79 236 85
rect 638 79 696 85
rect 178 85 190 119
rect 224 85 236 88
rect 638 85 650 88
rect 684 85 696 119
rect 224 88 650 116
rect 224 116 236 119
rect 638 116 650 119
rect 178 119 236 125
rect 638 119 696 125
rect 86 147 144 153
rect 546 147 604 153
rect 86 153 98 187
rect 132 153 144 156
rect 546 153 558 156
rect 592 153 604 187
rect 132 156 558 184
rect 132 184 144 187
rect 546 184 558 187
rect 86 187 144 193
rect 546 187 604 193
rect 454 215 512 221
rect 454 221 466 255
rect 500 221 512 224
rect 500 224 543 255
rect 454 255 543 292
rect 132 283 190 289
rect 132 289 144 323
rect 178 289 190 323
rect 515 292 589 320
rect 561 320 589 360
rect 132 323 190 329
rect 147 329 175 360
rect 293 351 351 357
rect 293 357 305 360
rect 339 357 351 391
rect 147 360 305 388
rect 561 360 658 388
rect 293 388 305 391
rect 630 388 658 419
rect 293 391 351 397
rect 201 419 259 425
rect 523 419 581 425
rect 630 419 696 425
rect 201 425 213 459
rect 247 425 259 428
rect 523 425 535 428
rect 569 425 581 459
rect 630 425 650 456
rect 684 425 696 459
rect 247 428 535 456
rect 247 456 259 459
rect 523 456 535 459
rect 638 456 650 459
rect 201 459 259 465
rect 523 459 581 465
rect 638 459 696 465
rect 0 496 1104 527
rect 0 527 29 561
rect 63 527 144 561
rect 178 527 374 561
rect 408 527 903 561
rect 937 527 1041 561
rect 1075 527 1104 561
rect 0 561 1104 592
rect 730 623 788 629
rect 730 629 742 632
rect 776 629 788 663
rect 446 632 742 660
rect 446 660 474 700
rect 730 660 742 663
rect 730 663 788 669
rect 224 691 282 697
rect 523 691 581 697
rect 224 697 236 731
rect 270 697 282 700
rect 523 697 535 731
rect 569 697 581 731
rect 270 700 474 728
rect 270 728 282 731
rect 224 731 282 737
rect 523 731 581 737
rect 538 737 566 836
rect 707 827 765 833
rect 707 833 719 836
rect 753 833 765 867
rect 538 836 719 864
rect 538 864 566 963
rect 707 864 719 867
rect 707 867 765 873
rect 523 963 581 969
rect 523 969 535 1003
rect 569 969 581 1003
rect 523 1003 581 1009
rect 0 1040 1104 1071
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
rect 1075 1071 1104 1105
rect 0 1105 1104 1136
<< labels >>
flabel metal1 s 46 0 46 0 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 1104 48 1 VGND
port 3 nsew ground bidirectional abutment
flabel metal1 s 46 544 46 544 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
rlabel metal1 s 0 496 1104 592 1 VPWR
port 6 nsew power bidirectional abutment
flabel metal1 s 46 1088 46 1088 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 1040 1104 1136 1 VGND
port 3 nsew ground bidirectional abutment
flabel nwell s 46 544 46 544 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 46 0 46 0 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel pwell s 46 1088 46 1088 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali s 765 221 799 255 0 FreeSans 340 0 0 0 D
port 2 nsew signal input
flabel locali s 305 833 339 867 0 FreeSans 340 0 0 0 CLK
port 1 nsew signal input
flabel locali s 857 765 891 799 0 FreeSans 340 0 0 0 Q
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1104 1088
string LEFclass CORE
string LEFsite uvera_dbl
string LEFsymmetry Y
<< end >>
