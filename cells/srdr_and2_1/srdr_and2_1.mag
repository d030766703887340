magic
tech sky130A
magscale 1 2
timestamp 1797801124
<< nwell >>
rect -38 332 1670 704
<< pwell >>
rect 604 241 959 283
rect 506 183 959 241
rect 506 157 1444 183
rect 87 21 275 157
rect 506 21 1542 157
<< scnmos >>
rect 166 47 196 131
rect 585 47 615 215
rect 680 47 710 257
rect 948 47 978 131
rect 1034 47 1064 131
rect 1222 47 1252 157
rect 1308 47 1338 157
rect 1433 47 1463 131
<< scpmoshvt >>
rect 80 451 110 619
rect 166 451 196 619
rect 261 535 291 619
rect 379 535 529 619
rect 585 535 615 619
rect 680 535 710 619
rect 775 493 805 619
rect 853 493 883 619
rect 948 535 978 619
rect 1032 535 1062 619
rect 1222 535 1252 619
rect 1308 535 1368 619
rect 1433 451 1463 619
rect 1519 451 1549 619
<< ndiff >>
rect 113 119 166 131
rect 113 85 121 119
rect 155 85 166 119
rect 113 47 166 85
rect 196 93 249 131
rect 630 215 680 257
rect 532 203 585 215
rect 532 169 540 203
rect 574 169 585 203
rect 196 59 207 93
rect 241 59 249 93
rect 196 47 249 59
rect 532 47 585 169
rect 615 203 680 215
rect 615 169 631 203
rect 665 169 680 203
rect 615 47 680 169
rect 710 131 933 257
rect 1079 131 1222 157
rect 710 93 948 131
rect 710 59 812 93
rect 846 59 948 93
rect 710 47 948 59
rect 978 119 1034 131
rect 978 85 989 119
rect 1023 85 1034 119
rect 978 47 1034 85
rect 1064 93 1222 131
rect 1064 59 1126 93
rect 1160 59 1222 93
rect 1064 47 1222 59
rect 1252 145 1308 157
rect 1252 111 1263 145
rect 1297 111 1308 145
rect 1252 47 1308 111
rect 1338 131 1418 157
rect 1338 93 1433 131
rect 1338 59 1369 93
rect 1403 59 1433 93
rect 1338 47 1433 59
rect 1463 119 1516 131
rect 1463 85 1474 119
rect 1508 85 1516 119
rect 1463 47 1516 85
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
rect 196 573 211 607
rect 245 573 261 607
rect 196 535 261 573
rect 291 535 379 619
rect 529 581 585 619
rect 529 547 540 581
rect 574 547 585 581
rect 529 535 585 547
rect 615 607 680 619
rect 615 573 631 607
rect 665 573 680 607
rect 615 535 680 573
rect 710 581 775 619
rect 710 547 725 581
rect 759 547 775 581
rect 710 535 775 547
rect 196 451 246 535
rect 725 493 775 535
rect 805 493 853 619
rect 883 607 948 619
rect 883 573 899 607
rect 933 573 948 607
rect 883 535 948 573
rect 978 535 1032 619
rect 1062 581 1115 619
rect 1062 547 1073 581
rect 1107 547 1115 581
rect 1062 535 1115 547
rect 1169 607 1222 619
rect 1169 573 1177 607
rect 1211 573 1222 607
rect 1169 535 1222 573
rect 1252 581 1308 619
rect 1252 547 1263 581
rect 1297 547 1308 581
rect 1252 535 1308 547
rect 1368 607 1433 619
rect 1368 573 1383 607
rect 1417 573 1433 607
rect 1368 535 1433 573
rect 883 493 933 535
rect 1383 451 1433 535
rect 1463 565 1519 619
rect 1463 531 1474 565
rect 1508 531 1519 565
rect 1463 497 1519 531
rect 1463 463 1474 497
rect 1508 463 1519 497
rect 1463 451 1519 463
rect 1549 607 1602 619
rect 1549 573 1560 607
rect 1594 573 1602 607
rect 1549 451 1602 573
<< ndiffc >>
rect 121 85 155 119
rect 540 169 574 203
rect 207 59 241 93
rect 631 169 665 203
rect 812 59 846 93
rect 989 85 1023 119
rect 1126 59 1160 93
rect 1263 111 1297 145
rect 1369 59 1403 93
rect 1474 85 1508 119
<< pdiffc >>
rect 35 573 69 607
rect 121 531 155 565
rect 121 463 155 497
rect 211 573 245 607
rect 540 547 574 581
rect 631 573 665 607
rect 725 547 759 581
rect 899 573 933 607
rect 1073 547 1107 581
rect 1177 573 1211 607
rect 1263 547 1297 581
rect 1383 573 1417 607
rect 1474 531 1508 565
rect 1474 463 1508 497
rect 1560 573 1594 607
<< poly >>
rect 80 619 110 645
rect 166 619 196 645
rect 261 619 291 645
rect 379 619 529 645
rect 585 619 615 645
rect 680 619 710 645
rect 775 619 805 645
rect 853 619 883 645
rect 948 619 978 645
rect 1032 619 1062 645
rect 1222 619 1252 645
rect 1308 619 1368 645
rect 1433 619 1463 645
rect 1519 619 1549 645
rect 80 436 110 451
rect 166 436 196 451
rect 80 406 196 436
rect 261 411 291 535
rect 379 509 529 535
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
rect 379 97 409 509
rect 585 504 615 535
rect 680 504 710 535
rect 585 488 710 504
rect 585 454 631 488
rect 665 454 710 488
rect 585 438 710 454
rect 775 345 805 493
rect 853 345 883 493
rect 948 453 978 535
rect 936 437 990 453
rect 936 403 946 437
rect 980 403 990 437
rect 936 387 990 403
rect 680 329 805 345
rect 462 287 516 303
rect 462 253 472 287
rect 506 267 516 287
rect 680 295 699 329
rect 733 295 805 329
rect 680 279 805 295
rect 852 329 906 345
rect 852 295 862 329
rect 896 295 906 329
rect 852 279 906 295
rect 506 253 615 267
rect 680 257 710 279
rect 462 237 615 253
rect 585 215 615 237
rect 367 81 421 97
rect 367 47 377 81
rect 411 47 421 81
rect 948 131 978 387
rect 1032 239 1062 535
rect 1222 498 1252 535
rect 1179 488 1252 498
rect 1179 454 1195 488
rect 1229 454 1252 488
rect 1179 444 1252 454
rect 1308 420 1368 535
rect 1433 436 1463 451
rect 1519 436 1549 451
rect 1308 404 1375 420
rect 1308 370 1331 404
rect 1365 370 1375 404
rect 1308 354 1375 370
rect 1433 406 1549 436
rect 1032 229 1107 239
rect 1032 209 1057 229
rect 1034 195 1057 209
rect 1091 195 1107 229
rect 1034 185 1107 195
rect 1179 229 1252 239
rect 1179 195 1195 229
rect 1229 195 1252 229
rect 1179 185 1252 195
rect 1034 131 1064 185
rect 1222 157 1252 185
rect 1308 229 1375 245
rect 1308 195 1331 229
rect 1365 195 1375 229
rect 1308 179 1375 195
rect 1308 157 1338 179
rect 1433 131 1463 406
rect 1519 333 1549 406
rect 1514 317 1568 333
rect 1514 283 1524 317
rect 1558 283 1568 317
rect 1514 267 1568 283
rect 166 21 196 47
rect 367 31 421 47
rect 585 21 615 47
rect 680 21 710 47
rect 948 21 978 47
rect 1034 21 1064 47
rect 1222 21 1252 47
rect 1308 21 1338 47
rect 1433 21 1463 47
<< polycont >>
rect 259 361 293 395
rect 189 169 223 203
rect 631 454 665 488
rect 946 403 980 437
rect 472 253 506 287
rect 699 295 733 329
rect 862 295 896 329
rect 377 47 411 81
rect 1195 454 1229 488
rect 1331 370 1365 404
rect 1057 195 1091 229
rect 1195 195 1229 229
rect 1331 195 1365 229
rect 1524 283 1558 317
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
rect 1601 649 1632 683
rect 35 607 69 649
rect 211 607 245 649
rect 35 557 69 573
rect 121 565 155 581
rect 631 607 665 649
rect 211 557 245 573
rect 540 581 574 597
rect 121 497 155 531
rect 121 395 155 463
rect 899 607 933 649
rect 631 557 665 573
rect 725 581 759 597
rect 259 395 293 411
rect 121 361 259 395
rect 121 119 155 361
rect 259 345 293 361
rect 415 287 506 303
rect 415 253 472 287
rect 415 237 506 253
rect 189 203 223 219
rect 540 203 574 547
rect 1177 607 1211 649
rect 899 557 933 573
rect 1073 581 1107 597
rect 615 454 631 488
rect 665 454 681 488
rect 725 420 759 547
rect 1383 607 1417 649
rect 1177 557 1211 573
rect 1263 581 1297 597
rect 1073 511 1107 547
rect 1560 607 1594 649
rect 1383 557 1417 573
rect 1474 565 1508 581
rect 1195 488 1229 504
rect 1107 477 1195 488
rect 1073 454 1195 477
rect 223 169 540 203
rect 189 153 223 169
rect 540 153 574 169
rect 631 386 759 420
rect 946 437 980 453
rect 946 387 980 403
rect 631 203 665 386
rect 699 329 737 345
rect 733 295 737 329
rect 699 279 737 295
rect 862 329 896 345
rect 1073 313 1107 454
rect 1195 438 1229 454
rect 862 279 896 295
rect 989 279 1107 313
rect 1263 317 1297 547
rect 1560 557 1594 573
rect 1474 497 1508 531
rect 1474 424 1508 463
rect 1331 404 1508 424
rect 1365 370 1474 404
rect 1331 354 1365 370
rect 1524 317 1558 333
rect 1263 283 1524 317
rect 631 153 665 169
rect 989 119 1023 279
rect 1057 229 1091 245
rect 1057 179 1091 195
rect 1183 229 1229 245
rect 1183 195 1195 229
rect 1183 179 1229 195
rect 121 69 155 85
rect 207 93 241 109
rect 207 17 241 59
rect 377 81 411 97
rect 377 17 411 47
rect 812 93 846 109
rect 1263 145 1297 283
rect 1524 267 1558 283
rect 1331 229 1409 245
rect 1365 195 1409 229
rect 1331 179 1409 195
rect 989 69 1023 85
rect 1126 93 1160 109
rect 1263 95 1297 111
rect 1474 119 1508 135
rect 812 17 846 59
rect 1126 17 1160 59
rect 1369 93 1403 109
rect 1474 69 1508 83
rect 1369 17 1403 59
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
rect 1601 -17 1632 17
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
rect 259 361 293 395
rect 472 253 506 287
rect 631 488 665 511
rect 631 477 665 488
rect 1073 477 1107 511
rect 946 403 980 437
rect 862 295 896 329
rect 1474 370 1508 404
rect 1057 195 1091 229
rect 1474 85 1508 117
rect 1474 83 1508 85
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
<< metal1 >>
rect 0 683 1632 715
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
rect 1601 649 1632 683
rect 0 617 1632 649
rect 619 511 1119 517
rect 619 477 631 511
rect 665 477 1073 511
rect 1107 477 1119 511
rect 619 471 1119 477
rect 934 437 992 443
rect 934 409 946 437
rect 247 403 946 409
rect 980 403 992 437
rect 247 395 992 403
rect 247 361 259 395
rect 293 363 992 395
rect 1462 404 1514 416
rect 1462 370 1474 404
rect 1508 370 1514 404
rect 293 361 305 363
rect 247 355 305 361
rect 850 329 908 335
rect 850 295 862 329
rect 896 295 908 329
rect 850 293 908 295
rect 460 287 908 293
rect 1462 288 1514 370
rect 460 253 472 287
rect 506 253 908 287
rect 460 247 908 253
rect 1051 242 1514 288
rect 1051 229 1097 242
rect 1051 195 1057 229
rect 1091 195 1097 229
rect 1051 183 1097 195
rect 1462 123 1514 242
rect 1462 117 1520 123
rect 1462 83 1474 117
rect 1508 83 1520 117
rect 1462 77 1520 83
rect 0 17 1632 49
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
rect 1601 -17 1632 17
rect 0 -49 1632 -17
<< labels >>
flabel locali s 415 242 449 276 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 1386 179 1398 191 0 FreeSans 200 0 0 0 A_N
port 2 nsew signal input
flabel locali s 708 321 732 345 0 FreeSans 200 0 0 0 B
port 3 nsew signal input
flabel locali s 1194 179 1206 191 0 FreeSans 200 0 0 0 B_N
port 4 nsew signal input
flabel metal1 s 0 -49 1632 49 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional
flabel pwell s 799 32 833 66 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 799 600 833 634 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 617 1632 715 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional
flabel locali s 133 248 155 270 0 FreeSans 200 0 0 0 X
port 9 nsew signal output
flabel locali s 1375 390 1409 424 0 FreeSans 200 0 0 0 X_N
port 10 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1632 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 332 1632 704
string MASKHINTS_NSDM 0 -38 1632 332
string MASKHINTS_PSDM 0 332 1632 704
string MASKHINTS_STDCELL 0 0 1632 666
<< end >>
