magic
tech sky130A
magscale 1 2
timestamp 1797818117
<< nwell >>
rect -38 332 2342 704
<< pwell >>
rect 100 241 285 283
rect 1721 241 1905 283
rect 2009 241 2194 283
rect 100 21 493 241
rect 711 21 1273 157
rect 1721 21 2194 241
<< scnmos >>
rect 179 47 209 257
rect 274 47 304 215
rect 384 47 414 215
rect 789 47 819 131
rect 893 47 923 131
rect 977 47 1007 131
rect 1165 47 1195 131
rect 1799 47 1829 257
rect 1894 47 1924 215
rect 1990 47 2020 215
rect 2085 47 2115 257
<< scpmoshvt >>
rect 84 535 114 619
rect 179 451 209 619
rect 274 451 304 619
rect 384 535 414 619
rect 526 535 556 619
rect 610 535 640 619
rect 705 451 735 619
rect 789 451 819 619
rect 893 535 923 619
rect 977 535 1007 619
rect 1165 451 1195 619
rect 1249 451 1279 619
rect 1344 535 1374 619
rect 1416 535 1566 619
rect 1620 535 1650 619
rect 1704 535 1734 619
rect 1799 451 1829 619
rect 1894 451 1924 619
rect 1990 451 2020 619
rect 2085 451 2115 619
rect 2180 535 2210 619
<< ndiff >>
rect 126 93 179 257
rect 126 59 134 93
rect 168 59 179 93
rect 126 47 179 59
rect 209 215 259 257
rect 209 194 274 215
rect 209 160 220 194
rect 254 160 274 194
rect 209 47 274 160
rect 304 203 384 215
rect 304 169 322 203
rect 356 169 384 203
rect 304 47 384 169
rect 414 93 467 215
rect 737 109 789 131
rect 414 59 425 93
rect 459 59 467 93
rect 414 47 467 59
rect 737 75 745 109
rect 779 75 789 109
rect 737 47 789 75
rect 819 93 893 131
rect 819 59 829 93
rect 863 59 893 93
rect 819 47 893 59
rect 923 119 977 131
rect 923 85 933 119
rect 967 85 977 119
rect 923 47 977 85
rect 1007 93 1059 131
rect 1007 59 1017 93
rect 1051 59 1059 93
rect 1007 47 1059 59
rect 1113 93 1165 131
rect 1113 59 1121 93
rect 1155 59 1165 93
rect 1113 47 1165 59
rect 1195 109 1247 131
rect 1195 75 1205 109
rect 1239 75 1247 109
rect 1195 47 1247 75
rect 1747 93 1799 257
rect 1747 59 1755 93
rect 1789 59 1799 93
rect 1747 47 1799 59
rect 1829 215 1879 257
rect 2035 215 2085 257
rect 1829 119 1894 215
rect 1829 85 1839 119
rect 1873 85 1894 119
rect 1829 47 1894 85
rect 1924 203 1990 215
rect 1924 169 1940 203
rect 1974 169 1990 203
rect 1924 47 1990 169
rect 2020 119 2085 215
rect 2020 85 2030 119
rect 2064 85 2085 119
rect 2020 47 2085 85
rect 2115 93 2168 257
rect 2115 59 2126 93
rect 2160 59 2168 93
rect 2115 47 2168 59
<< pdiff >>
rect 31 607 84 619
rect 31 573 39 607
rect 73 573 84 607
rect 31 535 84 573
rect 114 581 179 619
rect 114 547 125 581
rect 159 547 179 581
rect 114 535 179 547
rect 129 451 179 535
rect 209 451 274 619
rect 304 607 384 619
rect 304 573 315 607
rect 349 573 384 607
rect 304 535 384 573
rect 414 581 488 619
rect 414 547 444 581
rect 478 547 488 581
rect 414 535 488 547
rect 488 535 526 619
rect 556 535 568 619
rect 568 535 610 619
rect 640 607 705 619
rect 640 573 650 607
rect 684 573 705 607
rect 640 535 705 573
rect 304 451 354 535
rect 655 451 705 535
rect 735 574 789 619
rect 735 540 745 574
rect 779 540 789 574
rect 735 504 789 540
rect 735 470 745 504
rect 779 470 789 504
rect 735 451 789 470
rect 819 607 893 619
rect 819 573 829 607
rect 863 573 893 607
rect 819 535 893 573
rect 923 535 977 619
rect 1007 581 1059 619
rect 1007 547 1017 581
rect 1051 547 1059 581
rect 1007 535 1059 547
rect 1113 607 1165 619
rect 1113 573 1121 607
rect 1155 573 1165 607
rect 819 451 869 535
rect 1113 451 1165 573
rect 1195 574 1249 619
rect 1195 540 1205 574
rect 1239 540 1249 574
rect 1195 504 1249 540
rect 1195 470 1205 504
rect 1239 470 1249 504
rect 1195 451 1249 470
rect 1279 607 1344 619
rect 1279 573 1289 607
rect 1323 573 1344 607
rect 1279 535 1344 573
rect 1374 535 1416 619
rect 1566 581 1620 619
rect 1566 547 1576 581
rect 1610 547 1620 581
rect 1566 535 1620 547
rect 1650 607 1704 619
rect 1650 573 1660 607
rect 1694 573 1704 607
rect 1650 535 1704 573
rect 1734 581 1799 619
rect 1734 547 1744 581
rect 1778 547 1799 581
rect 1734 535 1799 547
rect 1279 451 1329 535
rect 1749 451 1799 535
rect 1829 451 1894 619
rect 1924 607 1990 619
rect 1924 573 1940 607
rect 1974 573 1990 607
rect 1924 451 1990 573
rect 2020 451 2085 619
rect 2115 581 2180 619
rect 2115 547 2125 581
rect 2159 547 2180 581
rect 2115 535 2180 547
rect 2210 607 2262 619
rect 2210 573 2220 607
rect 2254 573 2262 607
rect 2210 535 2262 573
rect 2115 451 2165 535
<< ndiffc >>
rect 134 59 168 93
rect 220 160 254 194
rect 322 169 356 203
rect 425 59 459 93
rect 745 75 779 109
rect 829 59 863 93
rect 933 85 967 119
rect 1017 59 1051 93
rect 1121 59 1155 93
rect 1205 75 1239 109
rect 1755 59 1789 93
rect 1839 85 1873 119
rect 1940 169 1974 203
rect 2030 85 2064 119
rect 2126 59 2160 93
<< pdiffc >>
rect 39 573 73 607
rect 125 547 159 581
rect 315 573 349 607
rect 444 547 478 581
rect 650 573 684 607
rect 745 540 779 574
rect 745 470 779 504
rect 829 573 863 607
rect 1017 547 1051 581
rect 1121 573 1155 607
rect 1205 540 1239 574
rect 1205 470 1239 504
rect 1289 573 1323 607
rect 1576 547 1610 581
rect 1660 573 1694 607
rect 1744 547 1778 581
rect 1940 573 1974 607
rect 2125 547 2159 581
rect 2220 573 2254 607
<< poly >>
rect 84 619 114 645
rect 179 619 209 645
rect 274 619 304 645
rect 384 619 414 645
rect 526 619 556 645
rect 610 619 640 645
rect 705 619 735 645
rect 789 619 819 645
rect 893 619 923 645
rect 977 619 1007 645
rect 1165 619 1195 645
rect 1249 619 1279 645
rect 1344 619 1374 645
rect 1416 619 1566 645
rect 1620 619 1650 645
rect 1704 619 1734 645
rect 1799 619 1829 645
rect 1894 619 1924 645
rect 1990 619 2020 645
rect 2085 619 2115 645
rect 2180 619 2210 645
rect 84 504 114 535
rect 38 488 114 504
rect 38 454 48 488
rect 82 454 114 488
rect 38 438 114 454
rect 384 504 414 535
rect 526 509 556 535
rect 384 488 445 504
rect 384 454 401 488
rect 435 454 445 488
rect 179 366 209 451
rect 99 350 209 366
rect 99 316 109 350
rect 143 316 209 350
rect 99 300 209 316
rect 179 257 209 300
rect 274 420 304 451
rect 384 438 445 454
rect 274 404 332 420
rect 274 370 288 404
rect 322 370 332 404
rect 274 354 332 370
rect 274 215 304 354
rect 374 287 428 303
rect 374 253 384 287
rect 418 253 428 287
rect 374 237 428 253
rect 384 215 414 237
rect 526 97 556 509
rect 610 410 640 535
rect 705 436 735 451
rect 789 436 819 451
rect 598 394 652 410
rect 598 360 608 394
rect 642 360 652 394
rect 598 344 652 360
rect 705 395 819 436
rect 705 219 735 395
rect 635 203 735 219
rect 635 169 645 203
rect 679 169 735 203
rect 635 153 735 169
rect 789 131 819 395
rect 893 350 923 535
rect 977 466 1007 535
rect 965 450 1019 466
rect 965 416 975 450
rect 1009 416 1019 450
rect 965 400 1019 416
rect 1165 436 1195 451
rect 1249 436 1279 451
rect 881 334 935 350
rect 881 300 891 334
rect 925 300 935 334
rect 881 284 935 300
rect 893 131 923 284
rect 977 131 1007 400
rect 1165 395 1279 436
rect 1344 410 1374 535
rect 1416 509 1566 535
rect 1165 131 1195 395
rect 1249 219 1279 395
rect 1332 394 1386 410
rect 1332 360 1342 394
rect 1376 360 1386 394
rect 1332 344 1386 360
rect 1249 203 1323 219
rect 1249 169 1279 203
rect 1313 169 1323 203
rect 1249 153 1323 169
rect 514 81 568 97
rect 514 47 524 81
rect 558 47 568 81
rect 1429 97 1459 509
rect 1620 504 1650 535
rect 1704 504 1734 535
rect 1620 488 1734 504
rect 1620 454 1660 488
rect 1694 454 1734 488
rect 1620 438 1734 454
rect 2180 504 2210 535
rect 2180 488 2256 504
rect 2180 454 2212 488
rect 2246 454 2256 488
rect 1799 345 1829 451
rect 1894 420 1924 451
rect 1990 420 2020 451
rect 1882 404 1936 420
rect 1882 370 1892 404
rect 1926 370 1936 404
rect 1882 354 1936 370
rect 1978 404 2032 420
rect 1978 370 1988 404
rect 2022 370 2032 404
rect 1978 354 2032 370
rect 1773 329 1829 345
rect 1773 295 1783 329
rect 1817 295 1829 329
rect 1773 279 1829 295
rect 1799 257 1829 279
rect 1419 81 1473 97
rect 1419 47 1429 81
rect 1463 47 1473 81
rect 1894 215 1924 354
rect 1990 215 2020 354
rect 2085 345 2115 451
rect 2180 438 2256 454
rect 2085 329 2145 345
rect 2085 295 2101 329
rect 2135 295 2145 329
rect 2085 279 2145 295
rect 2085 257 2115 279
rect 179 21 209 47
rect 274 21 304 47
rect 384 21 414 47
rect 514 31 568 47
rect 789 21 819 47
rect 893 21 923 47
rect 977 21 1007 47
rect 1165 21 1195 47
rect 1419 31 1473 47
rect 1799 21 1829 47
rect 1894 21 1924 47
rect 1990 21 2020 47
rect 2085 21 2115 47
<< polycont >>
rect 48 454 82 488
rect 401 454 435 488
rect 109 316 143 350
rect 288 370 322 404
rect 384 253 418 287
rect 608 360 642 394
rect 645 169 679 203
rect 975 416 1009 450
rect 891 300 925 334
rect 1342 360 1376 394
rect 1279 169 1313 203
rect 524 47 558 81
rect 1660 454 1694 488
rect 2212 454 2246 488
rect 1892 370 1926 404
rect 1988 370 2022 404
rect 1783 295 1817 329
rect 1429 47 1463 81
rect 2101 295 2135 329
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1471 683
rect 1505 649 1567 683
rect 1601 649 1663 683
rect 1697 649 1759 683
rect 1793 649 1855 683
rect 1889 649 1951 683
rect 1985 649 2047 683
rect 2081 649 2143 683
rect 2177 649 2239 683
rect 2273 649 2304 683
rect 39 607 73 649
rect 315 607 349 649
rect 39 557 73 573
rect 125 581 159 597
rect 650 607 684 649
rect 315 557 349 573
rect 444 581 519 597
rect 125 520 159 547
rect 478 547 519 581
rect 829 607 863 649
rect 650 557 684 573
rect 745 574 779 590
rect 444 531 519 547
rect 48 488 82 504
rect 125 486 254 520
rect 48 438 82 454
rect 36 350 143 366
rect 36 316 109 350
rect 36 300 143 316
rect 220 194 254 486
rect 385 454 401 488
rect 435 454 451 488
rect 288 404 352 420
rect 322 370 352 404
rect 288 354 352 370
rect 384 287 448 303
rect 418 253 448 287
rect 384 237 448 253
rect 485 203 519 531
rect 1121 607 1155 649
rect 829 557 863 573
rect 1017 581 1051 597
rect 745 504 779 540
rect 1289 607 1323 649
rect 1121 557 1155 573
rect 1205 574 1239 590
rect 1017 531 1051 547
rect 1660 607 1694 649
rect 1289 557 1323 573
rect 1576 581 1610 597
rect 608 394 642 410
rect 745 394 779 470
rect 1205 504 1239 540
rect 975 450 1009 466
rect 1205 450 1239 470
rect 1009 416 1239 450
rect 975 400 1009 416
rect 642 360 779 394
rect 608 344 642 360
rect 745 349 779 360
rect 1205 394 1239 416
rect 1940 607 1974 649
rect 1660 557 1694 573
rect 1744 581 1778 597
rect 1342 394 1376 410
rect 1205 360 1342 394
rect 891 349 925 350
rect 745 334 925 349
rect 745 300 891 334
rect 645 203 679 219
rect 306 169 322 203
rect 356 169 645 203
rect 220 144 254 160
rect 645 153 679 169
rect 745 109 779 300
rect 891 284 925 300
rect 1205 280 1239 360
rect 1342 344 1376 360
rect 933 240 967 250
rect 1185 240 1239 280
rect 933 119 967 206
rect 134 93 168 109
rect 134 17 168 59
rect 425 93 459 109
rect 425 17 459 59
rect 524 81 558 97
rect 745 59 779 75
rect 829 93 863 109
rect 1205 109 1239 240
rect 1279 203 1313 219
rect 1576 203 1610 547
rect 2220 607 2254 649
rect 1940 557 1974 573
rect 2125 581 2159 597
rect 1644 454 1660 488
rect 1694 454 1710 488
rect 1744 414 1778 547
rect 2220 557 2254 573
rect 1860 404 1926 420
rect 1860 386 1892 404
rect 1892 354 1926 370
rect 1988 404 2084 420
rect 2022 386 2084 404
rect 2125 414 2159 547
rect 2212 488 2246 504
rect 2212 438 2246 454
rect 1988 354 2022 370
rect 1767 295 1783 329
rect 1817 295 1847 329
rect 1813 287 1847 295
rect 2083 295 2101 329
rect 2135 295 2151 329
rect 2083 287 2117 295
rect 1813 253 2117 287
rect 2050 243 2117 253
rect 1940 203 1974 219
rect 1313 169 1940 203
rect 1279 153 1313 169
rect 1940 153 1974 169
rect 1839 119 1873 135
rect 933 69 967 85
rect 1017 93 1051 109
rect 524 17 558 47
rect 829 17 863 59
rect 1017 17 1051 59
rect 1121 93 1155 109
rect 1205 59 1239 75
rect 1429 81 1463 97
rect 1121 17 1155 59
rect 1429 17 1463 47
rect 1755 93 1789 109
rect 1839 69 1873 85
rect 2030 119 2064 135
rect 2030 69 2064 85
rect 2126 93 2160 109
rect 1755 17 1789 59
rect 2126 17 2160 59
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2177 -17 2239 17
rect 2273 -17 2304 17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 703 649 737 683
rect 799 649 833 683
rect 895 649 929 683
rect 991 649 1025 683
rect 1087 649 1121 683
rect 1183 649 1217 683
rect 1279 649 1313 683
rect 1375 649 1409 683
rect 1471 649 1505 683
rect 1567 649 1601 683
rect 1663 649 1697 683
rect 1759 649 1793 683
rect 1855 649 1889 683
rect 1951 649 1985 683
rect 2047 649 2081 683
rect 2143 649 2177 683
rect 2239 649 2273 683
rect 48 454 82 488
rect 401 454 435 488
rect 1017 547 1051 581
rect 933 206 967 240
rect 1660 454 1694 488
rect 1744 380 1778 414
rect 2212 454 2246 488
rect 2125 380 2159 414
rect 1839 85 1873 119
rect 2030 85 2064 119
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
rect 1087 -17 1121 17
rect 1183 -17 1217 17
rect 1279 -17 1313 17
rect 1375 -17 1409 17
rect 1471 -17 1505 17
rect 1567 -17 1601 17
rect 1663 -17 1697 17
rect 1759 -17 1793 17
rect 1855 -17 1889 17
rect 1951 -17 1985 17
rect 2047 -17 2081 17
rect 2143 -17 2177 17
rect 2239 -17 2273 17
<< metal1 >>
rect 0 683 2304 715
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1471 683
rect 1505 649 1567 683
rect 1601 649 1663 683
rect 1697 649 1759 683
rect 1793 649 1855 683
rect 1889 649 1951 683
rect 1985 649 2047 683
rect 2081 649 2143 683
rect 2177 649 2239 683
rect 2273 649 2304 683
rect 0 617 2304 649
rect 1005 581 1063 587
rect 1005 547 1017 581
rect 1051 547 1063 581
rect 36 488 94 494
rect 36 454 48 488
rect 82 485 94 488
rect 389 488 447 494
rect 389 485 401 488
rect 82 457 401 485
rect 82 454 94 457
rect 36 448 94 454
rect 389 454 401 457
rect 435 485 447 488
rect 1005 485 1063 547
rect 1648 488 1706 494
rect 1648 485 1660 488
rect 435 457 1660 485
rect 435 454 447 457
rect 389 448 447 454
rect 927 240 973 457
rect 1648 454 1660 457
rect 1694 485 1706 488
rect 2200 488 2258 494
rect 2200 485 2212 488
rect 1694 457 2212 485
rect 1694 454 1706 457
rect 1648 448 1706 454
rect 2200 454 2212 457
rect 2246 454 2258 488
rect 2200 448 2258 454
rect 927 206 933 240
rect 967 206 973 240
rect 927 194 973 206
rect 1732 414 1790 420
rect 1732 380 1744 414
rect 1778 380 1790 414
rect 1732 125 1790 380
rect 2113 414 2171 420
rect 2113 380 2125 414
rect 2159 380 2171 414
rect 2113 125 2171 380
rect 1732 119 1885 125
rect 1732 85 1839 119
rect 1873 85 1885 119
rect 1732 79 1885 85
rect 2018 119 2171 125
rect 2018 85 2030 119
rect 2064 85 2171 119
rect 2018 79 2171 85
rect 0 17 2304 49
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2177 -17 2239 17
rect 2273 -17 2304 17
rect 0 -49 2304 -17
<< labels >>
flabel locali s 324 395 348 419 0 FreeSans 200 0 0 0 A1
port 1 nsew signal input
flabel locali s 1860 395 1884 419 0 FreeSans 200 0 0 0 A1_N
port 2 nsew signal input
flabel locali s 36 321 60 345 0 FreeSans 200 0 0 0 A2
port 3 nsew signal input
flabel locali s 2052 395 2076 419 0 FreeSans 200 0 0 0 A2_N
port 4 nsew signal input
flabel locali s 420 247 444 271 0 FreeSans 200 0 0 0 B1
port 5 nsew signal input
flabel locali s 2052 247 2076 271 0 FreeSans 200 0 0 0 B1_N
port 6 nsew signal input
flabel metal1 s 0 -49 2304 49 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional
flabel pwell s 799 32 833 66 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel nwell s 799 600 833 634 0 FreeSans 200 0 0 0 VPB
port 9 nsew power bidirectional
flabel metal1 s 0 617 2304 715 0 FreeSans 200 0 0 0 VPWR
port 10 nsew power bidirectional
flabel locali s 804 321 828 345 0 FreeSans 200 0 0 0 X
port 11 nsew signal output
flabel locali s 1188 247 1212 271 0 FreeSans 200 0 0 0 X_N
port 12 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2304 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 332 2304 704
string MASKHINTS_NSDM 0 -38 2304 332
string MASKHINTS_PSDM 0 332 2304 704
string MASKHINTS_STDCELL 0 0 2304 666
<< end >>
