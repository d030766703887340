magic
tech sky130A
magscale 1 2
timestamp 1798123880
<< nwell >>
rect -38 332 2438 704
<< pwell >>
rect 87 21 284 157
rect 646 21 1030 283
rect 1095 21 1479 283
rect 1936 21 2325 157
<< scnmos >>
rect 166 47 196 131
rect 725 47 755 257
rect 820 47 850 215
rect 930 47 960 215
rect 1165 47 1195 215
rect 1275 47 1305 215
rect 1370 47 1400 257
rect 2015 47 2045 131
rect 2130 47 2160 131
rect 2216 47 2246 131
<< scpmoshvt >>
rect 80 451 110 619
rect 166 451 196 619
rect 261 535 291 619
rect 333 535 483 619
rect 539 535 569 619
rect 625 535 655 619
rect 725 368 755 619
rect 820 451 850 619
rect 930 451 960 619
rect 1165 451 1195 619
rect 1275 451 1305 619
rect 1370 368 1400 619
rect 1470 535 1500 619
rect 1556 535 1586 619
rect 1642 535 1792 619
rect 1834 535 1864 619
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
rect 672 93 725 257
rect 672 59 680 93
rect 714 59 725 93
rect 672 47 725 59
rect 755 215 805 257
rect 1320 215 1370 257
rect 755 119 820 215
rect 755 85 766 119
rect 800 85 820 119
rect 755 47 820 85
rect 850 119 930 215
rect 850 85 861 119
rect 895 85 930 119
rect 850 47 930 85
rect 960 119 1013 215
rect 960 85 971 119
rect 1005 85 1013 119
rect 960 47 1013 85
rect 1112 119 1165 215
rect 1112 85 1121 119
rect 1155 85 1165 119
rect 1112 47 1165 85
rect 1195 119 1275 215
rect 1195 85 1207 119
rect 1241 85 1275 119
rect 1195 47 1275 85
rect 1305 119 1370 215
rect 1305 85 1315 119
rect 1349 85 1370 119
rect 1305 47 1370 85
rect 1400 93 1453 257
rect 1962 119 2015 131
rect 1400 59 1410 93
rect 1444 59 1453 93
rect 1400 47 1453 59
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
rect 196 607 261 619
rect 196 573 207 607
rect 241 573 261 607
rect 196 535 261 573
rect 291 535 333 619
rect 483 607 539 619
rect 483 573 494 607
rect 528 573 539 607
rect 483 535 539 573
rect 569 607 625 619
rect 569 573 580 607
rect 614 573 625 607
rect 569 535 625 573
rect 655 535 725 619
rect 196 451 246 535
rect 670 414 725 535
rect 670 380 678 414
rect 712 380 725 414
rect 670 368 725 380
rect 755 497 820 619
rect 755 463 766 497
rect 800 463 820 497
rect 755 451 820 463
rect 850 571 930 619
rect 850 537 861 571
rect 895 537 930 571
rect 850 451 930 537
rect 960 607 1165 619
rect 960 573 971 607
rect 1005 573 1120 607
rect 1154 573 1165 607
rect 960 451 1165 573
rect 1195 571 1275 619
rect 1195 537 1206 571
rect 1240 537 1275 571
rect 1195 451 1275 537
rect 1305 497 1370 619
rect 1305 463 1315 497
rect 1349 463 1370 497
rect 1305 451 1370 463
rect 755 368 805 451
rect 1320 368 1370 451
rect 1400 535 1470 619
rect 1500 607 1556 619
rect 1500 573 1511 607
rect 1545 573 1556 607
rect 1500 535 1556 573
rect 1586 607 1642 619
rect 1586 573 1597 607
rect 1631 573 1642 607
rect 1586 535 1642 573
rect 1792 535 1834 619
rect 1864 607 1929 619
rect 1864 573 1884 607
rect 1918 573 1929 607
rect 1864 535 1929 573
rect 1400 414 1455 535
rect 1400 380 1411 414
rect 1445 380 1455 414
rect 1400 368 1455 380
rect 1879 451 1929 535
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
rect 680 59 714 93
rect 766 85 800 119
rect 861 85 895 119
rect 971 85 1005 119
rect 1121 85 1155 119
rect 1207 85 1241 119
rect 1315 85 1349 119
rect 1410 59 1444 93
rect 1970 85 2004 119
rect 2072 59 2106 93
rect 2171 85 2205 119
rect 2256 59 2290 93
<< pdiffc >>
rect 35 573 69 607
rect 121 531 155 565
rect 121 463 155 497
rect 207 573 241 607
rect 494 573 528 607
rect 580 573 614 607
rect 678 380 712 414
rect 766 463 800 497
rect 861 537 895 571
rect 971 573 1005 607
rect 1120 573 1154 607
rect 1206 537 1240 571
rect 1315 463 1349 497
rect 1511 573 1545 607
rect 1597 573 1631 607
rect 1884 573 1918 607
rect 1411 380 1445 414
rect 1970 531 2004 565
rect 1970 463 2004 497
rect 2078 573 2112 607
rect 2257 573 2291 607
<< poly >>
rect 80 619 110 645
rect 166 619 196 645
rect 261 619 291 645
rect 333 619 483 645
rect 539 619 569 645
rect 625 619 655 645
rect 725 619 755 645
rect 820 619 850 645
rect 930 619 960 645
rect 1165 619 1195 645
rect 1275 619 1305 645
rect 1370 619 1400 645
rect 1470 619 1500 645
rect 1556 619 1586 645
rect 1642 619 1792 645
rect 1834 619 1864 645
rect 1929 619 1959 645
rect 2015 619 2045 645
rect 2130 619 2160 645
rect 2216 619 2246 645
rect 80 436 110 451
rect 166 436 196 451
rect 80 406 196 436
rect 261 411 291 535
rect 333 509 483 535
rect 539 509 569 535
rect 625 509 655 535
rect 166 213 196 406
rect 249 395 303 411
rect 249 361 259 395
rect 293 361 303 395
rect 249 345 303 361
rect 166 203 239 213
rect 166 169 189 203
rect 223 169 239 203
rect 166 159 239 169
rect 166 131 196 159
rect 393 97 423 509
rect 539 479 655 509
rect 570 463 624 479
rect 570 429 580 463
rect 614 429 624 463
rect 570 413 624 429
rect 725 314 755 368
rect 600 280 755 314
rect 600 193 630 280
rect 725 257 755 280
rect 820 337 850 451
rect 820 321 888 337
rect 820 287 844 321
rect 878 287 888 321
rect 820 271 888 287
rect 590 177 644 193
rect 590 143 600 177
rect 634 143 644 177
rect 590 127 644 143
rect 381 81 435 97
rect 381 47 391 81
rect 425 47 435 81
rect 820 215 850 271
rect 930 260 960 451
rect 1028 274 1094 284
rect 1028 260 1044 274
rect 930 240 1044 260
rect 1078 260 1094 274
rect 1165 260 1195 451
rect 1275 337 1305 451
rect 1470 509 1500 535
rect 1556 509 1586 535
rect 1642 509 1792 535
rect 1470 479 1586 509
rect 1501 463 1555 479
rect 1501 429 1511 463
rect 1545 429 1555 463
rect 1501 413 1555 429
rect 1238 321 1305 337
rect 1238 287 1248 321
rect 1282 287 1305 321
rect 1238 271 1305 287
rect 1078 240 1195 260
rect 930 230 1195 240
rect 930 215 960 230
rect 1165 215 1195 230
rect 1275 215 1305 271
rect 1370 314 1400 368
rect 1370 280 1525 314
rect 1370 257 1400 280
rect 1495 193 1525 280
rect 1481 177 1535 193
rect 1481 143 1491 177
rect 1525 143 1535 177
rect 1481 127 1535 143
rect 1699 97 1729 509
rect 1834 411 1864 535
rect 1929 436 1959 451
rect 2015 436 2045 451
rect 1822 395 1876 411
rect 1929 406 2045 436
rect 1822 361 1832 395
rect 1866 361 1876 395
rect 1822 345 1876 361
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
rect 1687 81 1741 97
rect 1687 47 1697 81
rect 1731 47 1741 81
rect 166 21 196 47
rect 381 31 435 47
rect 725 21 755 47
rect 820 21 850 47
rect 930 21 960 47
rect 1165 21 1195 47
rect 1275 21 1305 47
rect 1370 21 1400 47
rect 1687 31 1741 47
rect 2015 21 2045 47
rect 2130 21 2160 47
rect 2216 21 2246 47
<< polycont >>
rect 259 361 293 395
rect 189 169 223 203
rect 580 429 614 463
rect 844 287 878 321
rect 600 143 634 177
rect 391 47 425 81
rect 1044 240 1078 274
rect 1511 429 1545 463
rect 1248 287 1282 321
rect 1491 143 1525 177
rect 1832 361 1866 395
rect 2212 415 2246 449
rect 2128 307 2162 341
rect 2038 169 2072 203
rect 1697 47 1731 81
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
rect 580 607 614 649
rect 35 557 69 573
rect 121 565 155 581
rect 478 573 494 607
rect 528 573 544 607
rect 971 607 1005 649
rect 207 557 241 573
rect 121 497 155 531
rect 121 395 155 463
rect 259 395 293 411
rect 121 361 259 395
rect 121 341 155 361
rect 259 345 293 361
rect 121 119 155 307
rect 189 267 223 273
rect 189 203 223 233
rect 189 153 223 169
rect 494 267 528 573
rect 580 557 614 573
rect 861 571 919 587
rect 895 537 919 571
rect 971 557 1005 573
rect 1120 607 1154 649
rect 1511 607 1545 649
rect 1884 607 1918 649
rect 1120 557 1154 573
rect 1206 571 1240 587
rect 861 521 919 537
rect 1581 573 1597 607
rect 1511 557 1545 573
rect 1206 521 1240 537
rect 766 497 800 513
rect 580 463 614 479
rect 766 447 800 463
rect 1315 497 1349 513
rect 1315 447 1349 463
rect 1511 463 1545 479
rect 580 415 614 429
rect 678 414 712 430
rect 494 119 528 233
rect 600 177 639 193
rect 634 143 639 177
rect 678 177 712 380
rect 1411 414 1445 430
rect 1511 415 1545 429
rect 844 321 1282 342
rect 878 308 1248 321
rect 844 271 878 287
rect 1026 240 1044 274
rect 1078 240 1110 274
rect 1174 253 1208 308
rect 1248 271 1282 287
rect 766 193 800 199
rect 678 159 766 177
rect 678 143 800 159
rect 600 127 639 143
rect 121 69 155 85
rect 207 93 241 109
rect 207 17 241 59
rect 391 81 425 97
rect 766 119 800 143
rect 1121 193 1155 199
rect 494 69 528 85
rect 680 93 714 109
rect 391 17 425 47
rect 766 69 800 85
rect 861 119 919 135
rect 895 85 919 119
rect 861 69 919 85
rect 971 119 1005 135
rect 971 69 1005 85
rect 1121 119 1155 159
rect 1121 69 1155 85
rect 1207 193 1241 199
rect 1411 177 1445 380
rect 1207 119 1241 159
rect 1207 69 1241 85
rect 1315 143 1445 177
rect 1491 237 1590 271
rect 1491 177 1525 237
rect 1631 193 1665 607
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
rect 1832 395 1866 411
rect 1970 395 2004 415
rect 2212 399 2246 415
rect 2291 415 2325 607
rect 1866 361 2004 395
rect 1832 345 1866 361
rect 1631 153 1665 159
rect 1315 119 1349 143
rect 1491 127 1525 143
rect 1970 119 2004 361
rect 2128 341 2162 357
rect 2128 291 2162 307
rect 2291 250 2325 381
rect 2038 203 2072 219
rect 2038 153 2072 159
rect 2171 216 2325 250
rect 1315 69 1349 85
rect 1410 93 1444 109
rect 680 17 714 59
rect 1410 17 1444 59
rect 1697 81 1731 97
rect 2171 119 2205 216
rect 1970 69 2004 85
rect 2072 93 2106 109
rect 1697 17 1731 47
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
rect 861 537 895 571
rect 1206 537 1240 571
rect 766 463 800 497
rect 1315 463 1349 497
rect 580 381 614 415
rect 494 233 528 267
rect 1511 381 1545 415
rect 766 159 800 193
rect 494 85 528 119
rect 1121 159 1155 193
rect 861 85 895 119
rect 971 85 1005 119
rect 1207 159 1241 193
rect 1631 159 1665 193
rect 1315 85 1349 119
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
rect 849 571 1276 577
rect 849 537 861 571
rect 895 537 1206 571
rect 1240 537 1276 571
rect 849 531 1276 537
rect 754 497 1361 503
rect 754 463 766 497
rect 800 463 1315 497
rect 1349 463 1361 497
rect 754 457 1361 463
rect 568 415 2337 421
rect 568 381 580 415
rect 614 381 1511 415
rect 1545 381 2291 415
rect 2325 381 2337 415
rect 568 375 2337 381
rect 109 341 2174 347
rect 109 307 121 341
rect 155 307 2128 341
rect 2162 307 2174 341
rect 109 301 2174 307
rect 177 267 540 273
rect 177 233 189 267
rect 223 233 494 267
rect 528 233 540 267
rect 177 227 540 233
rect 754 193 1167 199
rect 754 159 766 193
rect 800 159 1121 193
rect 1155 159 1167 193
rect 754 153 1167 159
rect 1195 193 2084 199
rect 1195 159 1207 193
rect 1241 159 1631 193
rect 1665 159 2038 193
rect 2072 159 2084 193
rect 1195 153 2084 159
rect 482 119 931 125
rect 482 85 494 119
rect 528 85 861 119
rect 895 85 931 119
rect 482 79 931 85
rect 959 119 1361 125
rect 959 85 971 119
rect 1005 85 1315 119
rect 1349 85 1361 119
rect 959 79 1361 85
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
