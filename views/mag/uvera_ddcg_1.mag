magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 2062 827
<< ndiff >>
rect 40 47 100 68
rect 130 47 184 59
rect 362 47 422 68
rect 452 47 537 68
rect 567 47 652 68
rect 682 47 742 68
rect 799 47 859 68
rect 889 47 949 68
rect 1006 47 1066 68
rect 1096 47 1156 68
rect 1213 47 1273 68
rect 1303 47 1365 68
rect 1395 47 1457 131
rect 1487 47 1549 68
rect 1579 47 1639 68
rect 1696 47 1756 68
rect 1786 47 1871 68
rect 1901 47 1961 68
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
rect 1006 68 1018 102
rect 1052 68 1066 102
rect 1096 68 1110 102
rect 1144 68 1156 102
rect 1213 68 1225 102
rect 1259 68 1273 102
rect 1303 68 1317 102
rect 1351 68 1365 102
rect 1487 68 1501 102
rect 1535 68 1549 102
rect 1579 68 1593 102
rect 1627 68 1639 102
rect 1696 68 1708 102
rect 1742 68 1756 102
rect 1786 68 1800 102
rect 1834 68 1871 102
rect 1901 68 1915 102
rect 1949 68 1961 102
rect 40 102 100 131
rect 130 102 215 131
rect 245 102 305 131
rect 362 102 422 131
rect 452 102 537 131
rect 567 102 652 131
rect 682 102 742 131
rect 799 102 859 131
rect 889 102 949 131
rect 1006 102 1066 131
rect 1096 102 1156 131
rect 1213 102 1273 131
rect 1303 102 1365 131
rect 1487 102 1549 131
rect 1579 102 1639 131
rect 1696 102 1756 131
rect 1786 102 1871 131
rect 1901 102 1961 131
rect 868 911 928 986
rect 958 911 1066 986
rect 1096 911 1156 986
rect 40 957 100 986
rect 130 957 215 1029
rect 245 957 330 986
rect 360 957 422 1041
rect 452 957 514 986
rect 544 957 721 986
rect 751 957 811 986
rect 1305 957 1365 986
rect 1395 957 1549 1041
rect 1579 957 1639 986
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
rect 1006 986 1066 1020
rect 1096 986 1110 1020
rect 1144 986 1156 1020
rect 1305 986 1317 1020
rect 1351 986 1365 1020
rect 1579 986 1593 1020
rect 1627 986 1639 1020
rect 40 1020 100 1041
rect 245 1020 330 1029
rect 452 1020 514 1041
rect 544 1020 721 1041
rect 751 1020 811 1041
rect 868 1020 928 1041
rect 958 1020 1066 1041
rect 1096 1020 1156 1041
rect 1305 1020 1365 1041
rect 1579 1020 1639 1041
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
rect 1018 68 1052 102
rect 1110 68 1144 102
rect 1225 68 1259 102
rect 1317 68 1351 102
rect 1501 68 1535 102
rect 1593 68 1627 102
rect 1708 68 1742 102
rect 1800 68 1834 102
rect 1915 68 1949 102
rect 52 986 86 1020
rect 259 986 293 1020
rect 466 986 500 1020
rect 604 986 638 1020
rect 765 986 799 1020
rect 880 986 914 1020
rect 972 986 1006 1020
rect 1110 986 1144 1020
rect 1317 986 1351 1020
rect 1593 986 1627 1020
<< pdiff >>
rect 483 329 537 413
rect 567 329 652 442
rect 682 329 742 442
rect 1127 329 1273 413
rect 1303 329 1365 497
rect 1395 329 1449 413
rect 161 369 215 413
rect 245 369 305 442
rect 40 413 100 442
rect 130 413 215 442
rect 362 413 422 442
rect 452 413 537 442
rect 799 413 859 442
rect 889 413 1066 442
rect 1096 413 1273 442
rect 1395 413 1549 442
rect 1579 413 1639 442
rect 1696 413 1756 442
rect 1786 413 1871 442
rect 1901 413 1961 442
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
rect 937 442 1066 476
rect 1096 442 1110 476
rect 1144 442 1273 476
rect 1395 442 1432 476
rect 1466 442 1549 476
rect 1579 442 1593 476
rect 1627 442 1639 476
rect 1696 442 1708 476
rect 1742 442 1756 476
rect 1786 442 1800 476
rect 1834 442 1871 476
rect 1901 442 1915 476
rect 1949 442 1961 476
rect 40 476 100 497
rect 130 476 215 497
rect 245 476 305 497
rect 362 476 422 497
rect 452 476 537 497
rect 567 476 652 497
rect 682 476 742 497
rect 799 476 859 497
rect 889 476 1066 497
rect 1096 476 1273 497
rect 1395 476 1549 497
rect 1579 476 1639 497
rect 1696 476 1756 497
rect 1786 476 1871 497
rect 1901 476 1961 497
rect 40 591 100 612
rect 130 591 215 612
rect 245 591 305 612
rect 362 591 422 612
rect 452 591 514 612
rect 544 591 604 612
rect 661 591 721 612
rect 751 591 811 612
rect 868 591 928 612
rect 958 591 1066 612
rect 1096 591 1156 612
rect 1305 591 1365 612
rect 1395 591 1549 612
rect 1579 591 1639 612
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
rect 1006 612 1066 646
rect 1096 612 1110 646
rect 1144 612 1156 646
rect 1305 612 1317 646
rect 1351 612 1365 646
rect 1395 612 1409 646
rect 1443 612 1549 646
rect 1579 612 1593 646
rect 1627 612 1639 646
rect 40 646 100 759
rect 130 646 215 675
rect 245 646 305 675
rect 362 646 422 675
rect 452 646 514 675
rect 544 646 604 675
rect 661 646 721 759
rect 751 646 811 759
rect 868 646 928 680
rect 958 646 1066 767
rect 1096 646 1156 767
rect 1305 646 1365 675
rect 1395 646 1549 675
rect 1579 646 1639 675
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
rect 1110 442 1144 476
rect 1432 442 1466 476
rect 1593 442 1627 476
rect 1708 442 1742 476
rect 1800 442 1834 476
rect 1915 442 1949 476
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
rect 1110 612 1144 646
rect 1317 612 1351 646
rect 1409 612 1443 646
rect 1593 612 1627 646
rect 880 680 914 714
<< poly >>
rect 100 21 130 47
rect 422 21 452 47
rect 537 21 567 47
rect 652 21 682 47
rect 859 21 889 47
rect 1066 21 1096 47
rect 1273 21 1303 47
rect 1365 21 1395 47
rect 1457 21 1487 47
rect 1549 21 1579 47
rect 1756 21 1786 47
rect 1871 21 1901 47
rect 215 33 245 59
rect 100 131 130 222
rect 215 131 245 369
rect 422 131 452 222
rect 537 131 567 222
rect 652 131 682 222
rect 859 131 889 222
rect 1066 131 1096 413
rect 1273 131 1303 222
rect 1365 131 1395 329
rect 1457 131 1487 222
rect 1549 131 1579 222
rect 1756 131 1786 413
rect 1871 131 1901 413
rect 88 222 142 238
rect 410 222 464 238
rect 525 222 579 238
rect 640 222 694 238
rect 847 222 901 238
rect 1261 222 1315 238
rect 1441 222 1495 238
rect 1541 222 1595 238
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
rect 1261 238 1271 272
rect 1305 238 1315 272
rect 1441 238 1451 272
rect 1485 238 1495 272
rect 1541 238 1551 272
rect 1585 238 1595 272
rect 88 272 142 288
rect 410 272 464 288
rect 525 272 579 288
rect 640 272 694 288
rect 847 272 901 288
rect 1261 272 1315 288
rect 1441 272 1495 288
rect 1541 272 1595 288
rect 100 288 130 413
rect 422 288 452 413
rect 537 288 567 329
rect 652 288 682 329
rect 859 288 889 413
rect 1273 288 1303 329
rect 1549 288 1579 413
rect 100 497 130 591
rect 215 497 245 591
rect 422 497 452 591
rect 537 497 567 523
rect 652 497 682 523
rect 859 497 889 523
rect 1066 497 1096 591
rect 1273 497 1303 523
rect 1365 497 1395 591
rect 1549 497 1579 591
rect 1756 497 1786 800
rect 1871 497 1901 800
rect 514 565 544 591
rect 721 565 751 591
rect 928 565 958 591
rect 215 675 245 800
rect 422 675 452 957
rect 514 675 544 800
rect 1365 675 1395 800
rect 1549 675 1579 957
rect 100 759 130 957
rect 721 759 751 800
rect 928 767 958 800
rect 1066 767 1096 800
rect 203 800 257 816
rect 318 800 372 816
rect 502 800 556 816
rect 709 800 763 816
rect 916 800 970 816
rect 1054 800 1108 816
rect 1353 800 1407 816
rect 1744 800 1798 816
rect 1859 800 1913 816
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
rect 1054 816 1064 850
rect 1098 816 1108 850
rect 1353 816 1363 850
rect 1397 816 1407 850
rect 1744 816 1754 850
rect 1788 816 1798 850
rect 1859 816 1869 850
rect 1903 816 1913 850
rect 203 850 257 866
rect 318 850 372 866
rect 502 850 556 866
rect 709 850 763 866
rect 916 850 970 866
rect 1054 850 1108 866
rect 1353 850 1407 866
rect 1744 850 1798 866
rect 1859 850 1913 866
rect 215 866 245 957
rect 330 866 360 957
rect 514 866 544 957
rect 721 866 751 957
rect 928 866 958 911
rect 1066 866 1096 911
rect 1365 866 1395 957
rect 215 1029 245 1055
rect 100 1041 130 1067
rect 330 1041 360 1067
rect 422 1041 452 1067
rect 514 1041 544 1067
rect 721 1041 751 1067
rect 928 1041 958 1067
rect 1066 1041 1096 1067
rect 1365 1041 1395 1067
rect 1549 1041 1579 1067
<< polycont >>
rect 98 238 132 272
rect 420 238 454 272
rect 535 238 569 272
rect 650 238 684 272
rect 857 238 891 272
rect 1271 238 1305 272
rect 1451 238 1485 272
rect 1551 238 1585 272
rect 213 816 247 850
rect 328 816 362 850
rect 512 816 546 850
rect 719 816 753 850
rect 926 816 960 850
rect 1064 816 1098 850
rect 1363 816 1397 850
rect 1754 816 1788 850
rect 1869 816 1903 850
<< scnmos >>
rect 100 47 130 131
rect 422 47 452 131
rect 537 47 567 131
rect 652 47 682 131
rect 859 47 889 131
rect 1066 47 1096 131
rect 1273 47 1303 131
rect 1365 47 1395 131
rect 1457 47 1487 131
rect 1549 47 1579 131
rect 1756 47 1786 131
rect 1871 47 1901 131
rect 215 59 245 131
rect 928 911 958 1041
rect 1066 911 1096 1041
rect 100 957 130 1041
rect 215 957 245 1029
rect 330 957 360 1041
rect 422 957 452 1041
rect 514 957 544 1041
rect 721 957 751 1041
rect 1365 957 1395 1041
rect 1549 957 1579 1041
<< scpmoshvt >>
rect 537 329 567 497
rect 652 329 682 497
rect 1273 329 1303 497
rect 1365 329 1395 497
rect 215 369 245 497
rect 100 413 130 497
rect 422 413 452 497
rect 859 413 889 497
rect 1066 413 1096 497
rect 1549 413 1579 497
rect 1756 413 1786 497
rect 1871 413 1901 497
rect 100 591 130 759
rect 215 591 245 675
rect 422 591 452 675
rect 514 591 544 675
rect 721 591 751 759
rect 928 591 958 767
rect 1066 591 1096 767
rect 1365 591 1395 675
rect 1549 591 1579 675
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
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2024 17
rect 581 17 615 68
rect 903 17 937 68
rect 1225 17 1259 68
rect 1501 17 1535 68
rect 52 51 86 68
rect 167 51 201 68
rect 259 51 293 68
rect 374 51 408 68
rect 466 51 500 68
rect 696 51 730 68
rect 811 51 845 68
rect 1018 51 1052 68
rect 1110 51 1144 68
rect 1317 51 1351 68
rect 1593 51 1627 68
rect 1708 51 1742 68
rect 1800 51 1834 68
rect 1915 51 1949 68
rect 29 85 52 102
rect 328 85 374 102
rect 500 85 523 102
rect 684 85 696 102
rect 1144 85 1190 102
rect 1294 85 1317 102
rect 1386 85 1432 119
rect 1570 85 1593 102
rect 1742 85 1765 102
rect 29 102 86 119
rect 167 102 190 119
rect 259 102 293 153
rect 328 102 408 119
rect 466 102 523 119
rect 581 102 615 119
rect 684 102 730 119
rect 811 102 834 119
rect 903 102 937 119
rect 1018 102 1041 119
rect 1110 102 1190 119
rect 1225 102 1259 119
rect 1294 102 1351 119
rect 1501 102 1535 119
rect 1570 102 1627 119
rect 1708 102 1765 119
rect 29 119 63 357
rect 328 119 362 221
rect 489 119 546 153
rect 811 119 845 153
rect 1156 119 1190 153
rect 1294 119 1328 153
rect 1386 119 1420 153
rect 1570 119 1604 153
rect 1731 119 1765 289
rect 132 153 293 187
rect 512 153 558 187
rect 811 153 983 187
rect 1156 153 1328 187
rect 1363 153 1420 187
rect 1478 153 1604 187
rect 949 187 1121 221
rect 1363 187 1397 221
rect 1478 187 1512 221
rect 98 221 362 238
rect 420 221 466 238
rect 535 221 569 238
rect 650 221 891 238
rect 1087 221 1236 255
rect 1271 221 1397 238
rect 1432 221 1512 238
rect 1581 221 1604 238
rect 132 238 362 255
rect 454 238 466 255
rect 684 238 857 255
rect 1305 238 1397 255
rect 1432 238 1451 272
rect 1485 238 1512 255
rect 1585 238 1604 272
rect 891 255 914 272
rect 1202 255 1236 357
rect 1485 255 1489 272
rect 1547 255 1551 272
rect 98 272 132 289
rect 420 272 454 289
rect 535 272 569 357
rect 650 272 684 289
rect 857 272 914 289
rect 1271 272 1305 289
rect 1432 272 1489 289
rect 1547 272 1604 289
rect 98 289 144 323
rect 236 289 454 323
rect 880 289 914 357
rect 1731 289 1972 323
rect 236 323 270 357
rect 1041 323 1075 357
rect 1938 323 1972 425
rect 29 357 270 391
rect 339 357 477 391
rect 535 357 811 391
rect 880 357 1006 391
rect 1041 357 1121 391
rect 1202 357 1869 391
rect 29 391 63 425
rect 443 391 477 425
rect 811 391 845 442
rect 972 391 1006 425
rect 1087 391 1144 425
rect 1662 391 1742 442
rect 29 425 86 442
rect 144 425 178 442
rect 247 425 293 442
rect 374 425 408 442
rect 443 425 500 442
rect 569 425 615 442
rect 684 425 730 442
rect 903 425 937 442
rect 972 425 1052 459
rect 1110 425 1144 442
rect 1432 425 1466 442
rect 1593 425 1627 442
rect 1811 425 1834 442
rect 1915 425 1972 442
rect 29 442 52 459
rect 247 442 259 459
rect 443 442 466 459
rect 569 442 581 459
rect 684 442 696 459
rect 1662 442 1708 476
rect 1949 442 1972 459
rect 1018 459 1075 493
rect 1501 459 1593 476
rect 1869 459 1915 476
rect 52 476 86 493
rect 144 476 178 527
rect 259 476 293 493
rect 374 476 408 527
rect 466 476 500 493
rect 581 476 615 493
rect 696 476 730 493
rect 811 476 845 493
rect 903 476 937 527
rect 1110 476 1144 493
rect 1432 476 1466 527
rect 1501 476 1627 493
rect 1662 476 1742 493
rect 1800 476 1834 493
rect 1869 476 1949 493
rect 1041 493 1075 527
rect 1869 493 1903 527
rect 0 527 29 561
rect 63 527 86 561
rect 937 527 1006 561
rect 1041 527 1259 561
rect 1662 527 1903 561
rect 1938 527 1961 561
rect 1995 527 2024 561
rect 52 561 86 612
rect 374 561 408 612
rect 972 561 1006 612
rect 1225 561 1282 595
rect 1317 561 1351 612
rect 1593 561 1627 612
rect 1662 561 1696 697
rect 167 595 201 612
rect 259 595 293 612
rect 466 595 500 612
rect 558 595 592 612
rect 673 595 707 612
rect 765 595 799 612
rect 880 595 914 612
rect 1110 595 1144 612
rect 1248 595 1282 697
rect 1409 595 1443 612
rect 293 629 339 646
rect 443 629 466 646
rect 650 629 673 646
rect 1144 629 1190 646
rect 1443 629 1524 646
rect 52 646 86 663
rect 167 646 201 663
rect 259 646 339 663
rect 374 646 408 663
rect 443 646 500 663
rect 558 646 592 697
rect 650 646 707 663
rect 880 646 914 680
rect 972 646 1006 663
rect 1110 646 1190 663
rect 1317 646 1351 663
rect 1420 646 1524 663
rect 1593 646 1627 663
rect 167 663 224 697
rect 305 663 339 697
rect 443 663 477 697
rect 650 663 684 731
rect 1041 663 1075 765
rect 1156 663 1190 969
rect 190 697 236 731
rect 305 697 477 731
rect 857 697 880 714
rect 1248 697 1696 731
rect 857 714 914 731
rect 650 731 822 765
rect 857 731 891 765
rect 431 765 546 799
rect 650 765 684 833
rect 788 765 822 833
rect 1041 765 1098 799
rect 1317 765 1374 799
rect 213 799 362 816
rect 512 799 546 816
rect 719 799 753 816
rect 926 799 960 816
rect 1064 799 1098 816
rect 1340 799 1397 816
rect 1547 799 1788 816
rect 1869 799 1903 816
rect 247 816 328 833
rect 1340 816 1363 833
rect 1547 816 1754 833
rect 362 833 477 850
rect 546 833 627 850
rect 661 833 684 867
rect 788 833 926 850
rect 960 833 995 850
rect 1432 833 1581 867
rect 1823 833 1869 850
rect 213 850 247 867
rect 328 850 477 867
rect 512 850 627 867
rect 788 850 995 867
rect 1064 850 1098 867
rect 1363 850 1397 867
rect 1754 850 1788 867
rect 1823 850 1903 867
rect 443 867 477 901
rect 1432 867 1466 901
rect 1823 867 1857 901
rect 52 901 362 935
rect 443 901 1075 935
rect 1248 901 1466 935
rect 1524 901 1696 935
rect 1754 901 1857 935
rect 52 935 86 986
rect 328 935 362 969
rect 1041 935 1075 969
rect 1248 935 1282 969
rect 1524 935 1558 1003
rect 1662 935 1788 969
rect 259 969 293 986
rect 328 969 397 1003
rect 466 969 535 986
rect 604 969 638 986
rect 730 969 799 986
rect 972 969 1006 986
rect 1041 969 1190 986
rect 1317 969 1351 986
rect 500 986 535 1003
rect 730 986 765 1003
rect 1041 986 1110 1003
rect 1144 986 1190 1003
rect 1386 1003 1558 1037
rect 52 1020 86 1037
rect 259 1020 293 1071
rect 466 1020 500 1037
rect 604 1020 638 1071
rect 765 1020 799 1037
rect 880 1020 914 1037
rect 972 1020 1006 1071
rect 1110 1020 1144 1037
rect 1317 1020 1351 1071
rect 1593 1020 1627 1037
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
rect 1627 1071 1685 1105
rect 1719 1071 1777 1105
rect 1811 1071 1869 1105
rect 1903 1071 1961 1105
rect 1995 1071 2024 1105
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
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 190 85 224 119
rect 650 85 684 119
rect 834 85 868 119
rect 1041 85 1075 119
rect 1432 85 1466 119
rect 1800 85 1834 119
rect 1915 85 1949 119
rect 98 153 132 187
rect 558 153 592 187
rect 466 221 500 255
rect 1547 221 1581 255
rect 144 289 178 323
rect 1041 289 1075 323
rect 1432 289 1466 323
rect 305 357 339 391
rect 811 357 845 391
rect 1869 357 1903 391
rect 213 425 247 459
rect 535 425 569 459
rect 650 425 684 459
rect 1501 425 1535 459
rect 1777 425 1811 459
rect 29 527 63 561
rect 144 527 178 561
rect 374 527 408 561
rect 903 527 937 561
rect 1317 527 1351 561
rect 1432 527 1466 561
rect 1593 527 1627 561
rect 1961 527 1995 561
rect 765 629 799 663
rect 1041 629 1075 663
rect 1386 629 1420 663
rect 1524 629 1558 663
rect 236 697 270 731
rect 558 697 592 731
rect 397 765 431 799
rect 857 765 891 799
rect 627 833 661 867
rect 719 833 753 867
rect 995 833 1029 867
rect 397 969 431 1003
rect 535 969 569 1003
rect 696 969 730 1003
rect 880 969 914 1003
rect 1248 969 1282 1003
rect 1386 969 1420 1003
rect 1593 969 1627 1003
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
rect 1685 1071 1719 1105
rect 1777 1071 1811 1105
rect 1869 1071 1903 1105
rect 1961 1071 1995 1105
<< metal1 >>
rect 0 -48 2024 -17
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
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2024 17
rect 0 17 2024 48
rect 178 79 236 85
rect 638 79 696 85
rect 822 79 880 85
rect 1029 79 1087 85
rect 1420 79 1478 85
rect 1788 79 1846 85
rect 1903 79 1961 85
rect 178 85 190 119
rect 224 85 236 88
rect 638 85 650 88
rect 684 85 696 119
rect 822 85 834 119
rect 868 85 880 88
rect 1029 85 1041 119
rect 1075 85 1087 119
rect 1420 85 1432 119
rect 1466 85 1478 88
rect 1788 85 1800 88
rect 1834 85 1846 119
rect 1903 85 1915 88
rect 1949 85 1961 119
rect 224 88 650 116
rect 868 88 888 119
rect 1466 88 1800 116
rect 1895 88 1915 119
rect 224 116 236 119
rect 638 116 650 119
rect 1466 116 1478 119
rect 1780 116 1800 119
rect 178 119 236 125
rect 638 119 696 125
rect 822 119 888 125
rect 1029 119 1087 125
rect 1420 119 1478 125
rect 1780 119 1846 125
rect 1895 119 1961 125
rect 860 125 888 351
rect 1044 125 1072 156
rect 1780 125 1808 419
rect 1895 125 1923 156
rect 86 147 144 153
rect 546 147 604 153
rect 86 153 98 187
rect 132 153 144 156
rect 546 153 558 156
rect 592 153 604 187
rect 132 156 558 184
rect 1044 156 1578 184
rect 1872 156 1923 184
rect 132 184 144 187
rect 546 184 558 187
rect 1044 184 1072 283
rect 1550 184 1578 215
rect 1872 184 1900 351
rect 86 187 144 193
rect 546 187 604 193
rect 454 215 512 221
rect 1535 215 1593 221
rect 454 221 466 255
rect 500 221 512 224
rect 1535 221 1547 255
rect 1581 221 1593 255
rect 500 224 543 255
rect 454 255 543 292
rect 1535 255 1593 261
rect 132 283 190 289
rect 1029 283 1087 289
rect 1420 283 1478 289
rect 132 289 144 323
rect 178 289 190 323
rect 1029 289 1041 323
rect 1075 289 1087 323
rect 1420 289 1432 323
rect 1466 289 1478 323
rect 515 292 589 320
rect 561 320 589 360
rect 132 323 190 329
rect 1029 323 1087 329
rect 1420 323 1478 329
rect 147 329 175 360
rect 1435 329 1547 425
rect 293 351 351 357
rect 799 351 888 357
rect 1857 351 1915 357
rect 293 357 305 360
rect 339 357 351 391
rect 799 357 811 391
rect 845 357 888 388
rect 1857 357 1869 391
rect 1903 357 1915 391
rect 147 360 305 388
rect 561 360 658 388
rect 293 388 305 391
rect 630 388 658 419
rect 845 388 857 391
rect 293 391 351 397
rect 799 391 857 397
rect 1857 391 1915 397
rect 201 419 259 425
rect 523 419 581 425
rect 630 419 696 425
rect 1765 419 1823 425
rect 201 425 213 459
rect 247 425 259 428
rect 523 425 535 428
rect 569 425 581 459
rect 630 425 650 456
rect 684 425 696 459
rect 1435 425 1501 456
rect 1535 425 1547 459
rect 1765 425 1777 459
rect 1811 425 1823 459
rect 247 428 535 456
rect 247 456 259 459
rect 523 456 535 459
rect 638 456 650 459
rect 1489 456 1501 459
rect 201 459 259 465
rect 523 459 581 465
rect 638 459 696 465
rect 1489 459 1547 465
rect 1765 459 1823 465
rect 0 496 2024 527
rect 0 527 29 561
rect 63 527 144 561
rect 178 527 374 561
rect 408 527 903 561
rect 937 527 1317 561
rect 1351 527 1432 561
rect 1466 527 1593 561
rect 1627 527 1961 561
rect 1995 527 2024 561
rect 0 561 2024 592
rect 753 623 811 629
rect 1029 623 1087 629
rect 1374 623 1432 629
rect 1512 623 1570 629
rect 753 629 765 632
rect 799 629 811 663
rect 1029 629 1041 663
rect 1075 629 1087 632
rect 1374 629 1386 632
rect 1420 629 1432 663
rect 1512 629 1524 663
rect 1558 629 1570 663
rect 469 632 765 660
rect 1075 632 1386 660
rect 469 660 497 700
rect 753 660 765 663
rect 1075 660 1087 663
rect 1374 660 1386 663
rect 753 663 811 669
rect 1029 663 1087 669
rect 1374 663 1432 669
rect 1512 663 1570 669
rect 1527 669 1639 969
rect 224 691 282 697
rect 546 691 604 697
rect 224 697 236 731
rect 270 697 282 700
rect 546 697 558 731
rect 592 697 604 731
rect 270 700 497 728
rect 270 728 282 731
rect 224 731 282 737
rect 546 731 604 737
rect 561 737 589 768
rect 385 759 443 765
rect 845 759 903 765
rect 385 765 397 799
rect 431 765 443 799
rect 845 765 857 799
rect 891 765 903 799
rect 538 768 750 796
rect 538 796 566 963
rect 722 796 750 827
rect 385 799 443 805
rect 845 799 903 805
rect 400 805 428 963
rect 860 805 888 963
rect 615 827 673 833
rect 707 827 765 833
rect 983 827 1041 833
rect 615 833 627 867
rect 661 833 673 867
rect 707 833 719 867
rect 753 833 765 867
rect 983 833 995 867
rect 1029 833 1041 867
rect 615 867 673 873
rect 707 867 765 873
rect 983 867 1041 873
rect 630 873 658 904
rect 998 873 1026 904
rect 630 904 727 932
rect 998 904 1371 932
rect 699 932 727 963
rect 1343 932 1432 969
rect 385 963 443 969
rect 523 963 581 969
rect 684 963 742 969
rect 860 963 926 969
rect 1236 963 1294 969
rect 385 969 397 1003
rect 431 969 443 1003
rect 523 969 535 1003
rect 569 969 581 1003
rect 684 969 696 1003
rect 730 969 742 1003
rect 860 969 880 1000
rect 914 969 926 972
rect 1236 969 1248 972
rect 1282 969 1294 1003
rect 1343 969 1386 1000
rect 1420 969 1432 1003
rect 1527 969 1593 1000
rect 1627 969 1639 1003
rect 914 972 1248 1000
rect 868 1000 880 1003
rect 914 1000 926 1003
rect 1236 1000 1248 1003
rect 1374 1000 1386 1003
rect 1581 1000 1593 1003
rect 385 1003 443 1009
rect 523 1003 581 1009
rect 684 1003 742 1009
rect 868 1003 926 1009
rect 1236 1003 1294 1009
rect 1374 1003 1432 1009
rect 1581 1003 1639 1009
rect 0 1040 2024 1071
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
rect 1627 1071 1685 1105
rect 1719 1071 1777 1105
rect 1811 1071 1869 1105
rect 1903 1071 1961 1105
rect 1995 1071 2024 1105
rect 0 1105 2024 1136
<< labels >>
flabel metal1 s 46 0 46 0 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 -48 2024 48 1 VGND
port 3 nsew ground bidirectional abutment
flabel metal1 s 46 544 46 544 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
rlabel metal1 s 0 496 2024 592 1 VPWR
port 6 nsew power bidirectional abutment
flabel metal1 s 46 1088 46 1088 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 1040 2024 1136 1 VGND
port 3 nsew ground bidirectional abutment
flabel nwell s 46 544 46 544 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 46 0 46 0 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel pwell s 46 1088 46 1088 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali s 765 221 799 255 0 FreeSans 340 0 0 0 D
port 2 nsew signal input
flabel locali s 1317 765 1351 799 0 FreeSans 340 0 0 0 CLK
port 1 nsew signal input
flabel locali s 857 765 891 799 0 FreeSans 340 0 0 0 Q
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2024 1088
string LEFclass CORE
string LEFsite uvera_dbl
string LEFsymmetry Y
<< end >>
