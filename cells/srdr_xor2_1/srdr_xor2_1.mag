magic
tech sky130A
magscale 1 2
timestamp 1797817854
<< nwell >>
rect -38 332 2438 704
<< pwell >>
rect 87 21 275 157
rect 637 21 1030 283
rect 1095 21 1488 283
rect 1936 21 2325 157
<< scnmos >>
rect 166 47 196 131
rect 716 47 746 257
rect 811 47 841 215
rect 921 47 951 215
rect 1174 47 1204 215
rect 1284 47 1314 215
rect 1379 47 1409 257
rect 2015 47 2045 131
rect 2130 47 2160 131
rect 2216 47 2246 131
<< scpmoshvt >>
rect 80 451 110 619
rect 166 451 196 619
rect 252 535 282 619
rect 324 535 474 619
rect 530 535 560 619
rect 616 535 646 619
rect 716 368 746 619
rect 811 451 841 619
rect 921 451 951 619
rect 1174 451 1204 619
rect 1284 451 1314 619
rect 1379 368 1409 619
rect 1479 535 1509 619
rect 1565 535 1595 619
rect 1651 535 1801 619
rect 1843 535 1873 619
rect 1929 451 1959 619
rect 2015 451 2045 619
rect 2130 535 2160 619
rect 2216 535 2246 619
<< ndiff >>
rect 113 119 166 131
rect 113 85 121 119
rect 155 85 166 119
rect 113 47 166 85
rect 196 93 249 131
rect 196 59 207 93
rect 241 59 249 93
rect 196 47 249 59
rect 663 93 716 257
rect 663 59 671 93
rect 705 59 716 93
rect 663 47 716 59
rect 746 215 796 257
rect 1329 215 1379 257
rect 746 119 811 215
rect 746 85 757 119
rect 791 85 811 119
rect 746 47 811 85
rect 841 119 921 215
rect 841 85 852 119
rect 886 85 921 119
rect 841 47 921 85
rect 951 119 1004 215
rect 951 85 962 119
rect 996 85 1004 119
rect 951 47 1004 85
rect 1121 119 1174 215
rect 1121 85 1130 119
rect 1164 85 1174 119
rect 1121 47 1174 85
rect 1204 119 1284 215
rect 1204 85 1216 119
rect 1250 85 1284 119
rect 1204 47 1284 85
rect 1314 119 1379 215
rect 1314 85 1324 119
rect 1358 85 1379 119
rect 1314 47 1379 85
rect 1409 93 1462 257
rect 1962 119 2015 131
rect 1409 59 1419 93
rect 1453 59 1462 93
rect 1409 47 1462 59
rect 1962 85 1970 119
rect 2004 85 2015 119
rect 1962 47 2015 85
rect 2045 93 2130 131
rect 2045 59 2072 93
rect 2106 59 2130 93
rect 2045 47 2130 59
rect 2160 119 2216 131
rect 2160 85 2171 119
rect 2205 85 2216 119
rect 2160 47 2216 85
rect 2246 93 2299 131
rect 2246 59 2256 93
rect 2290 59 2299 93
rect 2246 47 2299 59
<< pdiff >>
rect 27 607 80 619
rect 27 573 35 607
rect 69 573 80 607
rect 27 451 80 573
rect 110 565 166 619
rect 110 531 121 565
rect 155 531 166 565
rect 110 497 166 531
rect 110 463 121 497
rect 155 463 166 497
rect 110 451 166 463
rect 196 607 252 619
rect 196 573 207 607
rect 241 573 252 607
rect 196 535 252 573
rect 282 535 324 619
rect 474 607 530 619
rect 474 573 485 607
rect 519 573 530 607
rect 474 535 530 573
rect 560 607 616 619
rect 560 573 571 607
rect 605 573 616 607
rect 560 535 616 573
rect 646 535 716 619
rect 196 451 237 535
rect 661 414 716 535
rect 661 380 669 414
rect 703 380 716 414
rect 661 368 716 380
rect 746 497 811 619
rect 746 463 757 497
rect 791 463 811 497
rect 746 451 811 463
rect 841 571 921 619
rect 841 537 852 571
rect 886 537 921 571
rect 841 451 921 537
rect 951 607 1174 619
rect 951 573 962 607
rect 996 573 1129 607
rect 1163 573 1174 607
rect 951 451 1174 573
rect 1204 571 1284 619
rect 1204 537 1215 571
rect 1249 537 1284 571
rect 1204 451 1284 537
rect 1314 497 1379 619
rect 1314 463 1324 497
rect 1358 463 1379 497
rect 1314 451 1379 463
rect 746 368 796 451
rect 1329 368 1379 451
rect 1409 535 1479 619
rect 1509 607 1565 619
rect 1509 573 1520 607
rect 1554 573 1565 607
rect 1509 535 1565 573
rect 1595 607 1651 619
rect 1595 573 1606 607
rect 1640 573 1651 607
rect 1595 535 1651 573
rect 1801 535 1843 619
rect 1873 607 1929 619
rect 1873 573 1884 607
rect 1918 573 1929 607
rect 1873 535 1929 573
rect 1409 414 1464 535
rect 1409 380 1420 414
rect 1454 380 1464 414
rect 1409 368 1464 380
rect 1888 451 1929 535
rect 1959 565 2015 619
rect 1959 531 1970 565
rect 2004 531 2015 565
rect 1959 497 2015 531
rect 1959 463 1970 497
rect 2004 463 2015 497
rect 1959 451 2015 463
rect 2045 607 2130 619
rect 2045 573 2078 607
rect 2112 573 2130 607
rect 2045 535 2130 573
rect 2160 535 2216 619
rect 2246 607 2299 619
rect 2246 573 2257 607
rect 2291 573 2299 607
rect 2246 535 2299 573
rect 2045 451 2115 535
<< ndiffc >>
rect 121 85 155 119
rect 207 59 241 93
rect 671 59 705 93
rect 757 85 791 119
rect 852 85 886 119
rect 962 85 996 119
rect 1130 85 1164 119
rect 1216 85 1250 119
rect 1324 85 1358 119
rect 1419 59 1453 93
rect 1970 85 2004 119
rect 2072 59 2106 93
rect 2171 85 2205 119
rect 2256 59 2290 93
<< pdiffc >>
rect 35 573 69 607
rect 121 531 155 565
rect 121 463 155 497
rect 207 573 241 607
rect 485 573 519 607
rect 571 573 605 607
rect 669 380 703 414
rect 757 463 791 497
rect 852 537 886 571
rect 962 573 996 607
rect 1129 573 1163 607
rect 1215 537 1249 571
rect 1324 463 1358 497
rect 1520 573 1554 607
rect 1606 573 1640 607
rect 1884 573 1918 607
rect 1420 380 1454 414
rect 1970 531 2004 565
rect 1970 463 2004 497
rect 2078 573 2112 607
rect 2257 573 2291 607
<< poly >>
rect 80 619 110 645
rect 166 619 196 645
rect 252 619 282 645
rect 324 619 474 645
rect 530 619 560 645
rect 616 619 646 645
rect 716 619 746 645
rect 811 619 841 645
rect 921 619 951 645
rect 1174 619 1204 645
rect 1284 619 1314 645
rect 1379 619 1409 645
rect 1479 619 1509 645
rect 1565 619 1595 645
rect 1651 619 1801 645
rect 1843 619 1873 645
rect 1929 619 1959 645
rect 2015 619 2045 645
rect 2130 619 2160 645
rect 2216 619 2246 645
rect 80 436 110 451
rect 166 436 196 451
rect 80 406 196 436
rect 252 411 282 535
rect 324 509 474 535
rect 530 509 560 535
rect 616 509 646 535
rect 166 213 196 406
rect 240 395 294 411
rect 240 361 250 395
rect 284 361 294 395
rect 240 345 294 361
rect 166 203 239 213
rect 166 169 189 203
rect 223 169 239 203
rect 166 159 239 169
rect 166 131 196 159
rect 384 97 414 509
rect 530 479 646 509
rect 561 463 615 479
rect 561 429 571 463
rect 605 429 615 463
rect 561 413 615 429
rect 716 314 746 368
rect 591 280 746 314
rect 591 193 621 280
rect 716 257 746 280
rect 811 337 841 451
rect 811 321 879 337
rect 811 287 835 321
rect 869 287 879 321
rect 811 271 879 287
rect 581 177 635 193
rect 581 143 591 177
rect 625 143 635 177
rect 581 127 635 143
rect 372 81 426 97
rect 372 47 382 81
rect 416 47 426 81
rect 811 215 841 271
rect 921 260 951 451
rect 1028 274 1094 284
rect 1028 260 1044 274
rect 921 240 1044 260
rect 1078 260 1094 274
rect 1174 260 1204 451
rect 1284 337 1314 451
rect 1479 509 1509 535
rect 1565 509 1595 535
rect 1651 509 1801 535
rect 1479 479 1595 509
rect 1510 463 1564 479
rect 1510 429 1520 463
rect 1554 429 1564 463
rect 1510 413 1564 429
rect 1247 321 1314 337
rect 1247 287 1257 321
rect 1291 287 1314 321
rect 1247 271 1314 287
rect 1078 240 1204 260
rect 921 230 1204 240
rect 921 215 951 230
rect 1174 215 1204 230
rect 1284 215 1314 271
rect 1379 314 1409 368
rect 1379 280 1534 314
rect 1379 257 1409 280
rect 1504 193 1534 280
rect 1490 177 1544 193
rect 1490 143 1500 177
rect 1534 143 1544 177
rect 1490 127 1544 143
rect 1708 97 1738 509
rect 1843 411 1873 535
rect 1929 436 1959 451
rect 2015 436 2045 451
rect 1831 395 1885 411
rect 1929 406 2045 436
rect 1831 361 1841 395
rect 1875 361 1885 395
rect 1831 345 1885 361
rect 2015 213 2045 406
rect 2130 357 2160 535
rect 2216 465 2246 535
rect 2202 449 2256 465
rect 2202 415 2212 449
rect 2246 415 2256 449
rect 2202 399 2256 415
rect 2118 341 2172 357
rect 2118 307 2128 341
rect 2162 307 2172 341
rect 2118 291 2172 307
rect 2015 203 2088 213
rect 2015 169 2038 203
rect 2072 169 2088 203
rect 2015 159 2088 169
rect 2015 131 2045 159
rect 2130 131 2160 291
rect 2216 131 2246 399
rect 1696 81 1750 97
rect 1696 47 1706 81
rect 1740 47 1750 81
rect 166 21 196 47
rect 372 31 426 47
rect 716 21 746 47
rect 811 21 841 47
rect 921 21 951 47
rect 1174 21 1204 47
rect 1284 21 1314 47
rect 1379 21 1409 47
rect 1696 31 1750 47
rect 2015 21 2045 47
rect 2130 21 2160 47
rect 2216 21 2246 47
<< polycont >>
rect 250 361 284 395
rect 189 169 223 203
rect 571 429 605 463
rect 835 287 869 321
rect 591 143 625 177
rect 382 47 416 81
rect 1044 240 1078 274
rect 1520 429 1554 463
rect 1257 287 1291 321
rect 1500 143 1534 177
rect 1841 361 1875 395
rect 2212 415 2246 449
rect 2128 307 2162 341
rect 2038 169 2072 203
rect 1706 47 1740 81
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
rect 2273 649 2335 683
rect 2369 649 2400 683
rect 35 607 69 649
rect 207 607 241 649
rect 571 607 605 649
rect 35 557 69 573
rect 121 565 155 581
rect 469 573 485 607
rect 519 573 535 607
rect 962 607 996 649
rect 207 557 241 573
rect 121 497 155 531
rect 121 395 155 463
rect 250 395 284 411
rect 121 361 250 395
rect 121 341 155 361
rect 250 345 284 361
rect 121 119 155 307
rect 189 267 223 273
rect 189 203 223 233
rect 189 153 223 169
rect 485 267 519 573
rect 571 557 605 573
rect 852 571 910 587
rect 886 537 910 571
rect 962 557 996 573
rect 1129 607 1163 649
rect 1520 607 1554 649
rect 1884 607 1918 649
rect 1129 557 1163 573
rect 1215 571 1249 587
rect 852 521 910 537
rect 1590 573 1606 607
rect 1520 557 1554 573
rect 1215 521 1249 537
rect 757 497 791 513
rect 571 463 605 479
rect 757 447 791 463
rect 1324 497 1358 513
rect 1324 447 1358 463
rect 1520 463 1554 479
rect 571 415 605 429
rect 669 414 703 430
rect 485 119 519 233
rect 591 177 630 193
rect 625 143 630 177
rect 669 177 703 380
rect 1420 414 1454 430
rect 1520 415 1554 429
rect 835 321 1291 342
rect 869 308 1257 321
rect 835 271 869 287
rect 1026 240 1044 274
rect 1078 240 1110 274
rect 1183 253 1217 308
rect 1257 271 1291 287
rect 757 193 791 199
rect 669 159 757 177
rect 669 143 791 159
rect 591 127 630 143
rect 121 69 155 85
rect 207 93 241 109
rect 207 17 241 59
rect 382 81 416 97
rect 757 119 791 143
rect 1130 193 1164 199
rect 485 69 519 85
rect 671 93 705 109
rect 382 17 416 47
rect 757 69 791 85
rect 852 119 910 135
rect 886 85 910 119
rect 852 69 910 85
rect 962 119 996 135
rect 962 69 996 85
rect 1130 119 1164 159
rect 1130 69 1164 85
rect 1216 193 1250 199
rect 1420 177 1454 380
rect 1216 119 1250 159
rect 1216 69 1250 85
rect 1324 143 1454 177
rect 1500 237 1590 271
rect 1500 177 1534 237
rect 1640 193 1674 607
rect 2078 607 2112 649
rect 1884 557 1918 573
rect 1970 565 2004 581
rect 2241 573 2257 607
rect 2078 557 2112 573
rect 1970 497 2004 531
rect 1956 463 1970 497
rect 1970 449 2004 463
rect 2212 449 2246 465
rect 1970 415 2212 449
rect 1841 395 1875 411
rect 1970 395 2004 415
rect 2212 399 2246 415
rect 2291 415 2325 607
rect 1875 361 2004 395
rect 1841 345 1875 361
rect 1640 153 1674 159
rect 1324 119 1358 143
rect 1500 127 1534 143
rect 1970 119 2004 361
rect 2128 341 2162 357
rect 2128 291 2162 307
rect 2291 250 2325 381
rect 2038 203 2072 219
rect 2038 153 2072 159
rect 2171 216 2325 250
rect 1324 69 1358 85
rect 1419 93 1453 109
rect 671 17 705 59
rect 1419 17 1453 59
rect 1706 81 1740 97
rect 2171 119 2205 216
rect 1970 69 2004 85
rect 2072 93 2106 109
rect 1706 17 1740 47
rect 2171 69 2205 85
rect 2256 93 2290 109
rect 2072 17 2106 59
rect 2256 17 2290 59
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
rect 2273 -17 2335 17
rect 2369 -17 2400 17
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
rect 2335 649 2369 683
rect 121 307 155 341
rect 189 233 223 267
rect 852 537 886 571
rect 1215 537 1249 571
rect 757 463 791 497
rect 1324 463 1358 497
rect 571 381 605 415
rect 485 233 519 267
rect 1520 381 1554 415
rect 757 159 791 193
rect 485 85 519 119
rect 1130 159 1164 193
rect 852 85 886 119
rect 962 85 996 119
rect 1216 159 1250 193
rect 1640 159 1674 193
rect 1324 85 1358 119
rect 2291 381 2325 415
rect 2128 307 2162 341
rect 2038 169 2072 193
rect 2038 159 2072 169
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
rect 2335 -17 2369 17
<< metal1 >>
rect 0 683 2400 715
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
rect 2273 649 2335 683
rect 2369 649 2400 683
rect 0 617 2400 649
rect 840 571 1285 577
rect 840 537 852 571
rect 886 537 1215 571
rect 1249 537 1285 571
rect 840 531 1285 537
rect 745 497 1370 503
rect 745 463 757 497
rect 791 463 1324 497
rect 1358 463 1370 497
rect 745 457 1370 463
rect 559 415 2337 421
rect 559 381 571 415
rect 605 381 1520 415
rect 1554 381 2291 415
rect 2325 381 2337 415
rect 559 375 2337 381
rect 109 341 2174 347
rect 109 307 121 341
rect 155 307 2128 341
rect 2162 307 2174 341
rect 109 301 2174 307
rect 177 267 531 273
rect 177 233 189 267
rect 223 233 485 267
rect 519 233 531 267
rect 177 227 531 233
rect 745 193 1176 199
rect 745 159 757 193
rect 791 159 1130 193
rect 1164 159 1176 193
rect 745 153 1176 159
rect 1204 193 2084 199
rect 1204 159 1216 193
rect 1250 159 1640 193
rect 1674 159 2038 193
rect 2072 159 2084 193
rect 1204 153 2084 159
rect 473 119 922 125
rect 473 85 485 119
rect 519 85 852 119
rect 886 85 922 119
rect 473 79 922 85
rect 950 119 1370 125
rect 950 85 962 119
rect 996 85 1324 119
rect 1358 85 1370 119
rect 950 79 1370 85
rect 0 17 2400 49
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
rect 2273 -17 2335 17
rect 2369 -17 2400 17
rect 0 -49 2400 -17
<< labels >>
flabel locali s 618 179 630 191 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 1578 253 1590 265 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel locali s 1098 253 1110 265 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 1194 253 1206 265 0 FreeSans 200 0 0 0 B_N
port 4 nsew signal input
flabel metal1 s 0 -49 2400 49 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional
flabel pwell s 799 32 833 66 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 799 600 833 634 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 617 2400 715 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional
flabel locali s 138 475 150 487 0 FreeSans 200 0 0 0 X
port 9 nsew signal output
flabel locali s 1962 475 1974 487 0 FreeSans 200 0 0 0 X_N
port 10 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2400 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 332 2400 704
string MASKHINTS_NSDM 0 -38 2400 332
string MASKHINTS_PSDM 0 332 2400 704
string MASKHINTS_STDCELL 0 0 2400 666
<< end >>
