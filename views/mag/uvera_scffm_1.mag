magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1694 827
<< ndiff >>
rect 40 47 100 68
rect 130 47 184 59
rect 362 47 422 68
rect 452 47 629 68
rect 659 47 721 68
rect 751 47 811 68
rect 1466 47 1526 68
rect 1556 47 1616 68
rect 130 59 215 68
rect 245 59 305 68
rect 983 59 1043 68
rect 1073 59 1135 68
rect 1165 59 1250 68
rect 1280 59 1340 68
rect 40 68 52 102
rect 86 68 100 102
rect 130 68 167 102
rect 201 68 215 102
rect 245 68 259 102
rect 293 68 305 102
rect 362 68 374 102
rect 408 68 422 102
rect 452 68 558 102
rect 592 68 629 102
rect 659 68 673 102
rect 707 68 721 102
rect 751 68 765 102
rect 799 68 811 102
rect 983 68 995 102
rect 1029 68 1043 102
rect 1073 68 1087 102
rect 1121 68 1135 102
rect 1165 68 1179 102
rect 1213 68 1250 102
rect 1280 68 1294 102
rect 1328 68 1340 102
rect 1466 68 1478 102
rect 1512 68 1526 102
rect 1556 68 1570 102
rect 1604 68 1616 102
rect 40 102 100 131
rect 130 102 215 131
rect 245 102 305 131
rect 362 102 422 131
rect 452 102 629 131
rect 659 102 721 131
rect 751 102 811 131
rect 983 102 1043 131
rect 1073 102 1135 131
rect 1165 102 1250 131
rect 1280 102 1340 131
rect 1466 102 1526 131
rect 1556 102 1616 131
rect 1449 911 1503 957
rect 1533 911 1616 986
rect 40 957 100 986
rect 130 957 215 1029
rect 245 957 307 986
rect 337 957 422 1029
rect 452 957 512 986
rect 1075 957 1135 986
rect 1165 957 1225 986
rect 1305 957 1365 986
rect 1395 957 1503 986
rect 40 986 52 1020
rect 86 986 100 1020
rect 245 986 259 1020
rect 293 986 307 1020
rect 452 986 466 1020
rect 500 986 512 1020
rect 1075 986 1087 1020
rect 1121 986 1135 1020
rect 1165 986 1179 1020
rect 1213 986 1225 1020
rect 1305 986 1317 1020
rect 1351 986 1365 1020
rect 1395 986 1432 1020
rect 1466 986 1503 1020
rect 1533 986 1570 1020
rect 1604 986 1616 1020
rect 40 1020 100 1041
rect 245 1020 307 1029
rect 452 1020 512 1041
rect 1075 1020 1135 1041
rect 1165 1020 1225 1041
rect 1305 1020 1365 1029
rect 1395 1020 1503 1029
rect 1533 1020 1616 1041
rect 130 1029 184 1041
rect 368 1029 422 1041
rect 1449 1029 1503 1041
<< ndiffc >>
rect 52 68 86 102
rect 167 68 201 102
rect 259 68 293 102
rect 374 68 408 102
rect 558 68 592 102
rect 673 68 707 102
rect 765 68 799 102
rect 995 68 1029 102
rect 1087 68 1121 102
rect 1179 68 1213 102
rect 1294 68 1328 102
rect 1478 68 1512 102
rect 1570 68 1604 102
rect 52 986 86 1020
rect 259 986 293 1020
rect 466 986 500 1020
rect 1087 986 1121 1020
rect 1179 986 1213 1020
rect 1317 986 1351 1020
rect 1432 986 1466 1020
rect 1570 986 1604 1020
<< pdiff >>
rect 983 393 1043 442
rect 1073 393 1133 442
rect 477 413 537 442
rect 567 413 629 497
rect 659 413 721 442
rect 751 413 813 497
rect 843 413 903 442
rect 1190 413 1250 442
rect 1280 413 1340 442
rect 1466 413 1526 442
rect 1556 413 1616 442
rect 477 442 489 476
rect 523 442 537 476
rect 659 442 673 476
rect 707 442 721 476
rect 843 442 857 476
rect 891 442 903 476
rect 983 442 995 476
rect 1029 442 1043 476
rect 1073 442 1087 476
rect 1121 442 1133 476
rect 1190 442 1202 476
rect 1236 442 1250 476
rect 1280 442 1294 476
rect 1328 442 1340 476
rect 1466 442 1478 476
rect 1512 442 1526 476
rect 1556 442 1570 476
rect 1604 442 1616 476
rect 477 476 537 497
rect 659 476 721 497
rect 843 476 903 497
rect 983 476 1043 497
rect 1073 476 1133 497
rect 1190 476 1250 497
rect 1280 476 1340 497
rect 1466 476 1526 497
rect 1556 476 1616 497
rect 40 591 100 612
rect 130 591 215 612
rect 245 591 305 612
rect 362 591 422 612
rect 452 591 514 612
rect 544 591 604 612
rect 776 591 836 612
rect 866 591 928 612
rect 958 591 1018 612
rect 1075 591 1135 612
rect 1165 591 1225 612
rect 1420 591 1503 612
rect 1533 591 1616 612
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
rect 776 612 788 646
rect 822 612 836 646
rect 866 612 880 646
rect 914 612 928 646
rect 958 612 972 646
rect 1006 612 1018 646
rect 1075 612 1087 646
rect 1121 612 1135 646
rect 1165 612 1179 646
rect 1213 612 1225 646
rect 1420 612 1432 646
rect 1466 612 1503 646
rect 1533 612 1570 646
rect 1604 612 1616 646
rect 40 646 100 675
rect 130 646 215 675
rect 245 646 305 675
rect 362 646 422 675
rect 452 646 514 675
rect 544 646 604 675
rect 776 646 836 675
rect 866 646 928 675
rect 958 646 1018 675
rect 1075 646 1135 675
rect 1165 646 1225 675
rect 1420 646 1503 767
rect 1533 646 1616 680
rect 1533 680 1570 714
rect 1604 680 1616 714
rect 1533 714 1616 767
<< pdiffc >>
rect 489 442 523 476
rect 673 442 707 476
rect 857 442 891 476
rect 995 442 1029 476
rect 1087 442 1121 476
rect 1202 442 1236 476
rect 1294 442 1328 476
rect 1478 442 1512 476
rect 1570 442 1604 476
rect 52 612 86 646
rect 167 612 201 646
rect 259 612 293 646
rect 374 612 408 646
rect 466 612 500 646
rect 558 612 592 646
rect 788 612 822 646
rect 880 612 914 646
rect 972 612 1006 646
rect 1087 612 1121 646
rect 1179 612 1213 646
rect 1432 612 1466 646
rect 1570 612 1604 646
rect 1570 680 1604 714
<< poly >>
rect 100 21 130 47
rect 422 21 452 47
rect 629 21 659 47
rect 721 21 751 47
rect 1526 21 1556 47
rect 215 33 245 59
rect 1043 33 1073 59
rect 1135 33 1165 59
rect 1250 33 1280 59
rect 100 131 130 222
rect 215 131 245 222
rect 422 131 452 222
rect 629 131 659 222
rect 721 131 751 222
rect 1043 131 1073 148
rect 1135 131 1165 148
rect 1250 131 1280 413
rect 1526 131 1556 222
rect 813 148 1165 178
rect 813 178 843 413
rect 1043 178 1073 222
rect 88 222 142 238
rect 203 222 257 238
rect 410 222 464 238
rect 521 222 575 238
rect 617 222 671 238
rect 713 222 767 238
rect 916 222 970 238
rect 1031 222 1085 238
rect 1353 222 1407 238
rect 1514 222 1568 238
rect 88 238 98 272
rect 132 238 142 272
rect 203 238 213 272
rect 247 238 257 272
rect 410 238 420 272
rect 454 238 464 272
rect 521 238 531 272
rect 565 238 575 272
rect 617 238 627 272
rect 661 238 671 272
rect 713 238 723 272
rect 757 238 767 272
rect 916 238 926 272
rect 960 238 970 272
rect 1031 238 1041 272
rect 1075 238 1085 272
rect 1353 238 1363 272
rect 1397 238 1407 272
rect 1514 238 1524 272
rect 1558 238 1568 272
rect 88 272 142 288
rect 203 272 257 288
rect 410 272 464 288
rect 521 272 575 288
rect 617 272 671 288
rect 713 272 767 288
rect 916 272 970 288
rect 1031 272 1085 288
rect 1353 272 1407 288
rect 1514 272 1568 288
rect 100 288 130 591
rect 215 288 245 591
rect 422 288 452 591
rect 537 288 567 413
rect 629 288 659 413
rect 721 288 751 413
rect 928 288 958 591
rect 1043 288 1073 393
rect 1365 288 1395 957
rect 1526 288 1556 413
rect 537 497 567 523
rect 629 497 659 523
rect 721 497 751 523
rect 813 497 843 523
rect 1043 497 1073 523
rect 1250 497 1280 800
rect 1526 497 1556 523
rect 514 565 544 591
rect 836 565 866 591
rect 1135 565 1165 591
rect 1503 565 1533 591
rect 100 675 130 957
rect 215 675 245 800
rect 422 675 452 957
rect 514 675 544 800
rect 836 675 866 800
rect 928 675 958 800
rect 1135 675 1165 800
rect 1503 767 1533 800
rect 199 800 253 816
rect 299 800 353 816
rect 502 800 556 816
rect 820 800 874 816
rect 920 800 974 816
rect 1123 800 1177 816
rect 1238 800 1292 816
rect 1491 800 1545 816
rect 199 816 209 850
rect 243 816 253 850
rect 299 816 309 850
rect 343 816 353 850
rect 502 816 512 850
rect 546 816 556 850
rect 820 816 830 850
rect 864 816 874 850
rect 920 816 930 850
rect 964 816 974 850
rect 1123 816 1133 850
rect 1167 816 1177 850
rect 1238 816 1248 850
rect 1282 816 1292 850
rect 1491 816 1501 850
rect 1535 816 1545 850
rect 199 850 253 866
rect 299 850 353 866
rect 502 850 556 866
rect 820 850 874 866
rect 920 850 974 866
rect 1123 850 1177 866
rect 1238 850 1292 866
rect 1491 850 1545 866
rect 215 866 245 957
rect 307 866 337 957
rect 1135 866 1165 957
rect 1503 866 1533 911
rect 215 1029 245 1055
rect 307 1029 337 1055
rect 1365 1029 1395 1055
rect 100 1041 130 1067
rect 422 1041 452 1067
rect 1135 1041 1165 1067
rect 1503 1041 1533 1067
<< polycont >>
rect 98 238 132 272
rect 213 238 247 272
rect 420 238 454 272
rect 531 238 565 272
rect 627 238 661 272
rect 723 238 757 272
rect 926 238 960 272
rect 1041 238 1075 272
rect 1363 238 1397 272
rect 1524 238 1558 272
rect 209 816 243 850
rect 309 816 343 850
rect 512 816 546 850
rect 830 816 864 850
rect 930 816 964 850
rect 1133 816 1167 850
rect 1248 816 1282 850
rect 1501 816 1535 850
<< scnmos >>
rect 100 47 130 131
rect 422 47 452 131
rect 629 47 659 131
rect 721 47 751 131
rect 1526 47 1556 131
rect 215 59 245 131
rect 1043 59 1073 131
rect 1135 59 1165 131
rect 1250 59 1280 131
rect 1503 911 1533 1041
rect 100 957 130 1041
rect 215 957 245 1029
rect 307 957 337 1029
rect 422 957 452 1041
rect 1135 957 1165 1041
rect 1365 957 1395 1029
<< scpmoshvt >>
rect 1043 393 1073 497
rect 537 413 567 497
rect 629 413 659 497
rect 721 413 751 497
rect 813 413 843 497
rect 1250 413 1280 497
rect 1526 413 1556 497
rect 100 591 130 675
rect 215 591 245 675
rect 422 591 452 675
rect 514 591 544 675
rect 836 591 866 675
rect 928 591 958 675
rect 1135 591 1165 675
rect 1503 591 1533 767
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
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1656 17
rect 673 17 707 68
rect 1087 17 1121 68
rect 1294 17 1328 68
rect 1478 17 1512 68
rect 52 51 86 68
rect 167 51 201 68
rect 259 51 293 68
rect 374 51 408 68
rect 443 51 592 68
rect 765 51 799 68
rect 995 51 1029 68
rect 1179 51 1213 68
rect 1570 51 1604 68
rect 443 68 558 85
rect 29 85 52 102
rect 362 85 374 102
rect 443 85 477 153
rect 834 85 960 119
rect 1213 85 1225 102
rect 29 102 86 119
rect 167 102 201 119
rect 259 102 293 153
rect 362 102 408 119
rect 558 102 592 119
rect 673 102 707 119
rect 776 102 799 119
rect 1087 102 1121 119
rect 1179 102 1225 119
rect 1294 102 1328 119
rect 1478 102 1512 119
rect 1570 102 1604 153
rect 29 119 63 357
rect 167 119 224 153
rect 834 119 868 153
rect 926 119 960 153
rect 259 153 477 187
rect 558 153 868 187
rect 926 153 1029 187
rect 1294 153 1627 187
rect 558 187 592 221
rect 995 187 1075 221
rect 1110 187 1328 221
rect 1593 187 1627 425
rect 213 221 247 238
rect 512 221 592 238
rect 627 221 650 238
rect 719 221 742 238
rect 1041 221 1075 238
rect 1524 221 1558 238
rect 512 238 531 272
rect 565 238 592 255
rect 719 238 723 272
rect 247 255 293 272
rect 565 255 569 272
rect 757 255 776 272
rect 811 255 926 272
rect 960 255 983 272
rect 98 272 132 289
rect 213 272 293 289
rect 420 272 454 289
rect 512 272 569 289
rect 627 272 661 289
rect 719 272 776 289
rect 811 272 983 289
rect 1041 272 1075 289
rect 1363 272 1397 289
rect 1524 272 1558 357
rect 259 289 293 357
rect 512 289 546 357
rect 811 289 845 323
rect 949 289 983 425
rect 1144 289 1259 323
rect 719 323 845 357
rect 1225 323 1282 357
rect 29 357 190 391
rect 259 357 592 391
rect 719 357 753 391
rect 1018 357 1190 391
rect 1248 357 1558 391
rect 558 391 592 425
rect 673 391 753 425
rect 1018 391 1052 425
rect 1156 391 1190 425
rect 489 425 523 442
rect 558 425 615 459
rect 673 425 707 442
rect 845 425 891 442
rect 949 425 1052 442
rect 1087 425 1121 442
rect 1156 425 1236 442
rect 1478 425 1512 442
rect 1570 425 1627 442
rect 845 442 857 459
rect 949 442 995 459
rect 1029 442 1052 459
rect 1156 442 1202 459
rect 1604 442 1627 459
rect 75 459 155 493
rect 305 459 489 476
rect 581 459 638 493
rect 707 459 730 476
rect 891 459 914 476
rect 305 476 523 493
rect 673 476 730 493
rect 857 476 914 493
rect 995 476 1029 493
rect 1087 476 1121 527
rect 1202 476 1236 527
rect 1294 476 1328 493
rect 1478 476 1512 527
rect 1570 476 1604 493
rect 121 493 155 527
rect 305 493 339 527
rect 489 493 546 527
rect 604 493 638 527
rect 696 493 730 765
rect 880 493 960 527
rect 0 527 29 561
rect 63 527 86 561
rect 121 527 339 561
rect 512 527 569 561
rect 604 527 661 561
rect 926 527 1006 561
rect 1202 527 1282 561
rect 1466 527 1512 561
rect 1570 527 1593 561
rect 1627 527 1656 561
rect 52 561 86 612
rect 374 561 408 612
rect 535 561 569 595
rect 627 561 661 697
rect 972 561 1006 612
rect 1248 561 1328 595
rect 1432 561 1466 612
rect 167 595 201 612
rect 259 595 293 612
rect 466 595 500 612
rect 535 595 592 612
rect 788 595 822 612
rect 880 595 914 612
rect 1041 595 1121 612
rect 1179 595 1213 612
rect 1294 595 1351 629
rect 1570 595 1604 612
rect 535 612 558 629
rect 1041 612 1087 629
rect 144 629 167 646
rect 1075 629 1087 646
rect 1156 629 1179 646
rect 1317 629 1351 901
rect 52 646 86 663
rect 144 646 201 663
rect 270 646 293 663
rect 374 646 408 663
rect 477 646 500 663
rect 558 646 592 663
rect 799 646 822 663
rect 972 646 1006 663
rect 1075 646 1121 663
rect 1156 646 1213 663
rect 1432 646 1466 663
rect 1570 646 1604 680
rect 144 663 178 731
rect 788 663 845 697
rect 1156 663 1190 697
rect 259 697 328 731
rect 420 697 661 731
rect 811 697 845 731
rect 1604 697 1627 714
rect 1570 714 1627 731
rect 144 731 293 765
rect 420 731 454 765
rect 811 731 1052 765
rect 1570 731 1604 986
rect 328 765 454 799
rect 512 765 730 799
rect 1018 765 1121 799
rect 190 799 362 816
rect 512 799 546 816
rect 765 799 868 816
rect 926 799 983 816
rect 1087 799 1282 816
rect 1501 799 1535 816
rect 190 816 209 850
rect 243 816 309 833
rect 343 816 362 850
rect 765 816 830 833
rect 864 816 868 833
rect 926 816 930 850
rect 964 816 983 833
rect 1087 816 1133 833
rect 1167 816 1248 833
rect 243 833 247 850
rect 305 833 309 850
rect 581 833 650 867
rect 719 833 830 850
rect 864 833 891 850
rect 964 833 1029 850
rect 1409 833 1501 850
rect 190 850 247 867
rect 305 850 362 867
rect 512 850 546 867
rect 719 850 891 867
rect 926 850 1029 867
rect 1133 850 1167 867
rect 1409 850 1535 867
rect 581 867 615 901
rect 719 867 753 901
rect 857 867 891 901
rect 995 867 1098 901
rect 1409 867 1443 901
rect 167 901 615 935
rect 673 901 753 935
rect 857 901 960 935
rect 1064 901 1351 935
rect 1420 901 1443 935
rect 167 935 201 969
rect 328 935 408 969
rect 650 935 707 969
rect 926 935 983 969
rect 52 969 201 986
rect 259 969 293 986
rect 466 969 500 986
rect 627 969 684 1003
rect 949 969 1110 986
rect 1179 969 1213 986
rect 1282 969 1351 986
rect 1432 969 1466 986
rect 86 986 201 1003
rect 949 986 1087 1003
rect 1282 986 1317 1003
rect 500 1003 661 1020
rect 52 1020 86 1037
rect 259 1020 293 1071
rect 466 1020 661 1037
rect 1087 1020 1121 1037
rect 1179 1020 1213 1071
rect 1317 1020 1351 1037
rect 1432 1020 1466 1071
rect 1570 1020 1604 1037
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
rect 1351 1071 1409 1105
rect 1443 1071 1501 1105
rect 1535 1071 1593 1105
rect 1627 1071 1656 1105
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
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 328 85 362 119
rect 742 85 776 119
rect 995 85 1029 119
rect 1225 85 1259 119
rect 190 153 224 187
rect 1110 153 1144 187
rect 98 221 132 255
rect 420 221 454 255
rect 650 221 684 255
rect 742 221 776 255
rect 926 221 960 255
rect 1363 221 1397 255
rect 1110 289 1144 323
rect 190 357 224 391
rect 75 425 109 459
rect 811 425 845 459
rect 1294 425 1328 459
rect 29 527 63 561
rect 374 527 408 561
rect 1087 527 1121 561
rect 1432 527 1466 561
rect 1593 527 1627 561
rect 236 629 270 663
rect 443 629 477 663
rect 765 629 799 663
rect 880 629 914 663
rect 1041 629 1075 663
rect 328 697 362 731
rect 1156 697 1190 731
rect 650 833 684 867
rect 1248 833 1282 867
rect 1386 901 1420 935
rect 1110 969 1144 1003
rect 1248 969 1282 1003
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
rect 1409 1071 1443 1105
rect 1501 1071 1535 1105
rect 1593 1071 1627 1105
<< metal1 >>
rect 0 -48 1656 -17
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
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1656 17
rect 0 17 1656 48
rect 316 79 374 85
rect 730 79 788 85
rect 983 79 1041 85
rect 1213 79 1271 85
rect 316 85 328 88
rect 362 85 374 119
rect 730 85 742 88
rect 776 85 788 119
rect 983 85 995 88
rect 1029 85 1041 119
rect 1213 85 1225 119
rect 1259 85 1271 119
rect 101 88 328 116
rect 584 88 742 116
rect 952 88 995 119
rect 101 116 129 215
rect 316 116 328 119
rect 584 116 612 156
rect 730 116 742 119
rect 316 119 374 125
rect 730 119 788 125
rect 952 119 1041 125
rect 1213 119 1271 125
rect 952 125 980 156
rect 1228 125 1256 156
rect 178 147 236 153
rect 1098 147 1156 153
rect 178 153 190 187
rect 224 153 236 156
rect 1098 153 1110 156
rect 1144 153 1156 187
rect 224 156 612 184
rect 653 156 865 184
rect 929 156 980 184
rect 1021 156 1110 184
rect 1228 156 1371 184
rect 224 184 236 187
rect 653 184 681 215
rect 837 184 865 292
rect 929 184 957 215
rect 1021 184 1049 292
rect 1098 184 1110 187
rect 1343 184 1371 215
rect 178 187 236 193
rect 1098 187 1156 193
rect 86 215 144 221
rect 408 215 466 221
rect 638 215 696 221
rect 730 215 788 221
rect 914 215 972 221
rect 1343 215 1409 221
rect 86 221 98 224
rect 132 221 144 255
rect 408 221 420 255
rect 454 221 466 255
rect 638 221 650 255
rect 684 221 696 255
rect 730 221 742 255
rect 776 221 788 255
rect 914 221 926 255
rect 960 221 972 255
rect 1343 221 1363 255
rect 1397 221 1409 255
rect 78 224 98 255
rect 78 255 144 261
rect 408 255 466 261
rect 638 255 696 261
rect 730 255 788 261
rect 914 255 972 261
rect 1343 255 1409 261
rect 78 261 106 419
rect 423 261 451 292
rect 745 261 773 360
rect 1343 261 1371 292
rect 1098 283 1156 289
rect 1098 289 1110 323
rect 1144 289 1156 323
rect 377 292 451 320
rect 837 292 1049 320
rect 1297 292 1371 320
rect 377 320 405 360
rect 1297 320 1325 419
rect 1098 323 1156 329
rect 1113 329 1141 360
rect 178 351 236 357
rect 178 357 190 391
rect 224 357 236 360
rect 224 360 474 388
rect 745 360 934 388
rect 1067 360 1141 388
rect 224 388 236 391
rect 446 388 474 428
rect 906 388 934 428
rect 1067 388 1095 428
rect 178 391 236 397
rect 63 419 121 425
rect 799 419 857 425
rect 1282 419 1340 425
rect 63 425 75 459
rect 109 425 121 459
rect 799 425 811 428
rect 845 425 857 459
rect 1282 425 1294 459
rect 1328 425 1340 459
rect 446 428 811 456
rect 906 428 1095 456
rect 799 456 811 459
rect 63 459 121 465
rect 799 459 857 465
rect 1282 459 1340 465
rect 0 496 1656 527
rect 0 527 29 561
rect 63 527 374 561
rect 408 527 1087 561
rect 1121 527 1432 561
rect 1466 527 1593 561
rect 1627 527 1656 561
rect 0 561 1656 592
rect 224 623 282 629
rect 431 623 489 629
rect 753 623 811 629
rect 868 623 926 629
rect 1029 623 1087 629
rect 224 629 236 632
rect 270 629 282 632
rect 431 629 443 632
rect 477 629 489 663
rect 753 629 765 632
rect 799 629 811 663
rect 868 629 880 632
rect 914 629 926 663
rect 1029 629 1041 663
rect 1075 629 1087 663
rect 216 632 236 663
rect 270 632 443 660
rect 745 632 765 663
rect 860 632 880 663
rect 270 660 282 663
rect 431 660 443 663
rect 216 663 282 669
rect 431 663 489 669
rect 745 663 811 669
rect 860 663 926 669
rect 1029 663 1087 669
rect 216 669 244 972
rect 745 669 773 700
rect 860 669 888 700
rect 1044 669 1072 904
rect 316 691 374 697
rect 1144 691 1202 697
rect 316 697 328 731
rect 362 697 374 700
rect 1144 697 1156 731
rect 1190 697 1202 731
rect 362 700 428 731
rect 676 700 773 728
rect 837 700 888 728
rect 676 728 704 768
rect 837 728 865 768
rect 316 731 428 737
rect 1144 731 1202 737
rect 400 737 428 836
rect 1159 737 1187 963
rect 653 768 704 796
rect 814 768 865 796
rect 653 796 681 827
rect 814 796 842 836
rect 638 827 696 833
rect 1236 827 1294 833
rect 638 833 650 867
rect 684 833 696 867
rect 1236 833 1248 867
rect 1282 833 1294 867
rect 400 836 566 864
rect 745 836 842 864
rect 538 864 566 904
rect 745 864 773 904
rect 638 867 696 873
rect 1236 867 1294 873
rect 1251 873 1279 904
rect 1374 895 1432 901
rect 1374 901 1386 904
rect 1420 901 1432 935
rect 538 904 773 932
rect 929 904 1072 932
rect 1251 904 1386 932
rect 929 932 957 972
rect 1251 932 1279 963
rect 1374 932 1386 935
rect 1374 935 1432 941
rect 1098 963 1187 969
rect 1236 963 1294 969
rect 1098 969 1110 1003
rect 1144 969 1187 1000
rect 1236 969 1248 1003
rect 1282 969 1294 1003
rect 216 972 957 1000
rect 1144 1000 1156 1003
rect 1098 1003 1156 1009
rect 1236 1003 1294 1009
rect 0 1040 1656 1071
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
rect 1351 1071 1409 1105
rect 1443 1071 1501 1105
rect 1535 1071 1593 1105
rect 1627 1071 1656 1105
rect 0 1105 1656 1136
<< labels >>
flabel metal1 s 46 0 46 0 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 1656 48 1 VGND
port 3 nsew ground bidirectional abutment
flabel metal1 s 46 544 46 544 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
rlabel metal1 s 0 496 1656 592 1 VPWR
port 6 nsew power bidirectional abutment
flabel metal1 s 46 1088 46 1088 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 1040 1656 1136 1 VGND
port 3 nsew ground bidirectional abutment
flabel nwell s 46 544 46 544 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 46 0 46 0 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel pwell s 46 1088 46 1088 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali s 1501 357 1535 391 0 FreeSans 340 0 0 0 D
port 2 nsew signal input
flabel locali s 305 833 339 867 0 FreeSans 340 0 0 0 CLK
port 1 nsew signal input
flabel locali s 1593 697 1627 731 0 FreeSans 340 0 0 0 Q
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1656 1088
string LEFclass CORE
string LEFsite uvera_dbl
string LEFsymmetry Y
<< end >>
