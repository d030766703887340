magic
tech sky130A
magscale 1 2
timestamp 1797833927
<< nwell >>
rect -38 332 1958 704
<< pwell >>
rect 0 21 1920 283
<< scnmos >>
rect 79 47 109 215
rect 163 47 193 215
rect 258 47 288 131
rect 342 47 372 131
rect 650 47 680 131
rect 740 47 770 131
rect 824 47 854 131
rect 914 47 944 131
rect 1245 47 1275 257
rect 1329 47 1359 257
rect 1433 47 1463 131
rect 1528 47 1558 215
rect 1623 47 1653 157
rect 1811 47 1841 131
<< scpmoshvt >>
rect 79 451 109 619
rect 163 451 193 619
rect 258 493 288 619
rect 342 493 372 619
rect 530 535 560 619
rect 650 535 680 619
rect 740 535 770 619
rect 824 535 854 619
rect 914 535 944 619
rect 1024 493 1054 619
rect 1245 535 1275 619
rect 1329 535 1359 619
rect 1433 535 1463 619
rect 1528 493 1558 619
rect 1623 451 1653 619
rect 1811 451 1841 619
<< ndiff >>
rect 27 117 79 215
rect 27 83 35 117
rect 69 83 79 117
rect 27 47 79 83
rect 109 117 163 215
rect 109 83 119 117
rect 153 83 163 117
rect 109 47 163 83
rect 193 131 243 215
rect 193 117 258 131
rect 193 83 208 117
rect 242 83 258 117
rect 193 47 258 83
rect 288 117 342 131
rect 288 83 298 117
rect 332 83 342 117
rect 288 47 342 83
rect 372 117 424 131
rect 372 83 382 117
rect 416 83 424 117
rect 372 47 424 83
rect 598 117 650 131
rect 598 83 606 117
rect 640 83 650 117
rect 598 47 650 83
rect 680 47 740 131
rect 770 117 824 131
rect 770 83 780 117
rect 814 83 824 117
rect 770 47 824 83
rect 854 47 914 131
rect 944 117 996 131
rect 944 83 954 117
rect 988 83 996 117
rect 944 47 996 83
rect 1193 117 1245 257
rect 1193 83 1201 117
rect 1235 83 1245 117
rect 1193 47 1245 83
rect 1275 47 1329 257
rect 1359 131 1409 257
rect 1478 131 1528 215
rect 1359 117 1433 131
rect 1359 83 1369 117
rect 1403 83 1433 117
rect 1359 47 1433 83
rect 1463 117 1528 131
rect 1463 83 1473 117
rect 1507 83 1528 117
rect 1463 47 1528 83
rect 1558 157 1608 215
rect 1558 117 1623 157
rect 1558 83 1568 117
rect 1602 83 1623 117
rect 1558 47 1623 83
rect 1653 117 1705 157
rect 1653 83 1663 117
rect 1697 83 1705 117
rect 1653 47 1705 83
rect 1759 117 1811 131
rect 1759 83 1767 117
rect 1801 83 1811 117
rect 1759 47 1811 83
rect 1841 117 1893 131
rect 1841 83 1851 117
rect 1885 83 1893 117
rect 1841 47 1893 83
<< pdiff >>
rect 27 594 79 619
rect 27 560 35 594
rect 69 560 79 594
rect 27 451 79 560
rect 109 451 163 619
rect 193 594 258 619
rect 193 560 208 594
rect 242 560 258 594
rect 193 493 258 560
rect 288 594 342 619
rect 288 560 298 594
rect 332 560 342 594
rect 288 493 342 560
rect 372 594 424 619
rect 372 560 382 594
rect 416 560 424 594
rect 372 493 424 560
rect 478 594 530 619
rect 478 560 486 594
rect 520 560 530 594
rect 478 535 530 560
rect 560 594 650 619
rect 560 560 606 594
rect 640 560 650 594
rect 560 535 650 560
rect 680 594 740 619
rect 680 560 696 594
rect 730 560 740 594
rect 680 535 740 560
rect 770 594 824 619
rect 770 560 780 594
rect 814 560 824 594
rect 770 535 824 560
rect 854 594 914 619
rect 854 560 864 594
rect 898 560 914 594
rect 854 535 914 560
rect 944 594 1024 619
rect 944 560 954 594
rect 988 560 1024 594
rect 944 535 1024 560
rect 193 451 243 493
rect 974 493 1024 535
rect 1054 594 1106 619
rect 1054 560 1064 594
rect 1098 560 1106 594
rect 1054 493 1106 560
rect 1193 594 1245 619
rect 1193 560 1201 594
rect 1235 560 1245 594
rect 1193 535 1245 560
rect 1275 594 1329 619
rect 1275 560 1285 594
rect 1319 560 1329 594
rect 1275 535 1329 560
rect 1359 594 1433 619
rect 1359 560 1369 594
rect 1403 560 1433 594
rect 1359 535 1433 560
rect 1463 594 1528 619
rect 1463 560 1473 594
rect 1507 560 1528 594
rect 1463 535 1528 560
rect 1478 493 1528 535
rect 1558 594 1623 619
rect 1558 560 1568 594
rect 1602 560 1623 594
rect 1558 493 1623 560
rect 1573 451 1623 493
rect 1653 594 1705 619
rect 1653 560 1663 594
rect 1697 560 1705 594
rect 1653 451 1705 560
rect 1759 594 1811 619
rect 1759 560 1767 594
rect 1801 560 1811 594
rect 1759 451 1811 560
rect 1841 594 1893 619
rect 1841 560 1851 594
rect 1885 560 1893 594
rect 1841 451 1893 560
<< ndiffc >>
rect 35 83 69 117
rect 119 83 153 117
rect 208 83 242 117
rect 298 83 332 117
rect 382 83 416 117
rect 606 83 640 117
rect 780 83 814 117
rect 954 83 988 117
rect 1201 83 1235 117
rect 1369 83 1403 117
rect 1473 83 1507 117
rect 1568 83 1602 117
rect 1663 83 1697 117
rect 1767 83 1801 117
rect 1851 83 1885 117
<< pdiffc >>
rect 35 560 69 594
rect 208 560 242 594
rect 298 560 332 594
rect 382 560 416 594
rect 486 560 520 594
rect 606 560 640 594
rect 696 560 730 594
rect 780 560 814 594
rect 864 560 898 594
rect 954 560 988 594
rect 1064 560 1098 594
rect 1201 560 1235 594
rect 1285 560 1319 594
rect 1369 560 1403 594
rect 1473 560 1507 594
rect 1568 560 1602 594
rect 1663 560 1697 594
rect 1767 560 1801 594
rect 1851 560 1885 594
<< poly >>
rect 79 619 109 645
rect 163 619 193 645
rect 258 619 288 645
rect 342 619 372 645
rect 530 619 560 645
rect 650 619 680 645
rect 740 619 770 645
rect 824 619 854 645
rect 914 619 944 645
rect 1024 619 1054 645
rect 1245 619 1275 645
rect 1329 619 1359 645
rect 1433 619 1463 645
rect 1528 619 1558 645
rect 1623 619 1653 645
rect 1811 619 1841 645
rect 258 462 288 493
rect 342 462 372 493
rect 79 420 109 451
rect 67 404 121 420
rect 67 370 77 404
rect 111 370 121 404
rect 67 354 121 370
rect 79 215 109 354
rect 163 303 193 451
rect 258 446 372 462
rect 258 412 298 446
rect 332 412 372 446
rect 258 396 372 412
rect 151 287 205 303
rect 151 253 161 287
rect 195 253 205 287
rect 151 237 205 253
rect 163 215 193 237
rect 258 131 288 396
rect 530 354 560 535
rect 650 504 680 535
rect 602 488 680 504
rect 602 454 612 488
rect 646 454 680 488
rect 602 438 680 454
rect 330 338 384 354
rect 330 304 340 338
rect 374 304 384 338
rect 330 288 384 304
rect 518 338 572 354
rect 518 304 528 338
rect 562 304 572 338
rect 518 288 572 304
rect 342 131 372 288
rect 650 131 680 438
rect 740 351 770 535
rect 728 335 782 351
rect 728 301 738 335
rect 772 301 782 335
rect 728 285 782 301
rect 740 131 770 285
rect 824 243 854 535
rect 914 433 944 535
rect 914 417 976 433
rect 914 383 932 417
rect 966 383 976 417
rect 914 367 976 383
rect 812 227 866 243
rect 812 193 822 227
rect 856 193 866 227
rect 812 177 866 193
rect 824 131 854 177
rect 914 131 944 367
rect 1024 271 1054 493
rect 1245 429 1275 535
rect 1329 504 1359 535
rect 1317 488 1371 504
rect 1317 454 1327 488
rect 1361 454 1371 488
rect 1317 438 1371 454
rect 1221 413 1275 429
rect 1221 379 1231 413
rect 1265 379 1275 413
rect 1221 363 1275 379
rect 1012 255 1066 271
rect 1245 257 1275 363
rect 1329 257 1359 438
rect 1433 355 1463 535
rect 1401 339 1463 355
rect 1401 305 1411 339
rect 1445 305 1463 339
rect 1401 289 1463 305
rect 1528 303 1558 493
rect 1623 420 1653 451
rect 1811 420 1841 451
rect 1623 404 1841 420
rect 1623 390 1767 404
rect 1012 221 1022 255
rect 1056 221 1066 255
rect 1012 205 1066 221
rect 1433 131 1463 289
rect 1516 287 1570 303
rect 1516 253 1526 287
rect 1560 253 1570 287
rect 1516 237 1570 253
rect 1528 215 1558 237
rect 1623 157 1653 390
rect 1757 370 1767 390
rect 1801 370 1841 404
rect 1757 354 1841 370
rect 1811 131 1841 354
rect 79 21 109 47
rect 163 21 193 47
rect 258 21 288 47
rect 342 21 372 47
rect 650 21 680 47
rect 740 21 770 47
rect 824 21 854 47
rect 914 21 944 47
rect 1245 21 1275 47
rect 1329 21 1359 47
rect 1433 21 1463 47
rect 1528 21 1558 47
rect 1623 21 1653 47
rect 1811 21 1841 47
<< polycont >>
rect 77 370 111 404
rect 298 412 332 446
rect 161 253 195 287
rect 612 454 646 488
rect 340 304 374 338
rect 528 304 562 338
rect 738 301 772 335
rect 932 383 966 417
rect 822 193 856 227
rect 1327 454 1361 488
rect 1231 379 1265 413
rect 1411 305 1445 339
rect 1022 221 1056 255
rect 1526 253 1560 287
rect 1767 370 1801 404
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
rect 1889 649 1920 683
rect 35 594 69 610
rect 35 544 69 549
rect 208 594 242 610
rect 208 544 242 549
rect 298 594 332 649
rect 298 544 332 560
rect 382 594 416 610
rect 486 594 520 610
rect 382 544 416 549
rect 450 560 486 578
rect 450 544 520 560
rect 606 594 640 649
rect 606 544 640 560
rect 696 594 730 610
rect 450 446 484 544
rect 518 488 662 498
rect 518 464 612 488
rect 596 454 612 464
rect 646 454 662 488
rect 61 404 246 413
rect 282 412 298 446
rect 332 412 484 446
rect 61 370 77 404
rect 111 379 246 404
rect 111 370 127 379
rect 340 350 374 354
rect 319 338 374 350
rect 319 316 340 338
rect 340 288 374 304
rect 145 253 161 287
rect 195 253 246 287
rect 35 167 242 201
rect 35 117 69 167
rect 35 67 69 83
rect 119 117 153 133
rect 119 17 153 83
rect 208 117 242 167
rect 450 133 484 412
rect 696 413 730 560
rect 780 594 814 649
rect 780 544 814 560
rect 864 594 898 610
rect 606 379 696 403
rect 606 369 730 379
rect 528 338 562 354
rect 528 288 562 304
rect 208 67 242 83
rect 298 117 332 133
rect 298 17 332 83
rect 382 117 484 133
rect 416 83 484 117
rect 382 67 484 83
rect 606 117 640 369
rect 864 335 898 560
rect 954 594 988 649
rect 954 544 988 560
rect 1064 594 1098 610
rect 932 417 966 433
rect 932 367 966 379
rect 722 301 738 335
rect 772 301 788 335
rect 1064 339 1098 560
rect 1201 594 1235 610
rect 1201 544 1235 549
rect 1285 594 1319 649
rect 1285 544 1319 560
rect 1369 594 1403 610
rect 1369 544 1403 549
rect 1473 594 1507 610
rect 1311 454 1327 488
rect 1361 454 1377 488
rect 1231 413 1265 429
rect 1473 423 1507 560
rect 1568 594 1602 649
rect 1568 544 1602 560
rect 1663 594 1697 610
rect 1231 363 1265 379
rect 1411 339 1445 355
rect 898 301 988 333
rect 864 299 988 301
rect 806 193 822 227
rect 856 193 872 227
rect 606 67 640 83
rect 780 117 814 133
rect 780 17 814 83
rect 954 117 988 299
rect 1022 255 1056 271
rect 1317 255 1351 305
rect 1411 289 1445 305
rect 1526 287 1560 303
rect 1317 221 1403 255
rect 1022 205 1056 221
rect 954 67 988 83
rect 1201 117 1235 133
rect 1201 67 1235 83
rect 1369 117 1403 221
rect 1369 67 1403 83
rect 1473 117 1507 133
rect 1473 67 1507 83
rect 1568 117 1602 133
rect 1568 17 1602 83
rect 1663 117 1697 560
rect 1767 594 1801 649
rect 1767 544 1801 560
rect 1851 594 1885 610
rect 1767 413 1801 420
rect 1767 354 1801 370
rect 1851 339 1885 560
rect 1663 67 1697 83
rect 1767 117 1801 133
rect 1767 17 1801 83
rect 1851 117 1885 305
rect 1851 67 1885 83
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
rect 1889 -17 1920 17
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
rect 35 560 69 583
rect 35 549 69 560
rect 208 560 242 583
rect 208 549 242 560
rect 382 560 416 583
rect 382 549 416 560
rect 612 454 646 488
rect 340 304 374 338
rect 35 83 69 117
rect 696 379 730 413
rect 528 304 562 338
rect 932 383 966 413
rect 932 379 966 383
rect 738 301 772 335
rect 864 301 898 335
rect 1201 560 1235 583
rect 1201 549 1235 560
rect 1369 560 1403 583
rect 1369 549 1403 560
rect 1327 454 1361 488
rect 1231 379 1265 413
rect 1473 389 1507 423
rect 1064 305 1098 339
rect 1317 305 1351 339
rect 822 193 856 227
rect 1022 221 1056 255
rect 1411 305 1445 339
rect 1526 253 1560 261
rect 1526 227 1560 253
rect 1201 83 1235 117
rect 1473 83 1507 117
rect 1767 404 1801 413
rect 1767 379 1801 404
rect 1851 305 1885 339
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
<< metal1 >>
rect 0 683 1920 715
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
rect 1889 649 1920 683
rect 0 617 1920 649
rect 23 583 81 589
rect 23 549 35 583
rect 69 549 81 583
rect 23 267 81 549
rect 196 583 428 589
rect 196 549 208 583
rect 242 549 382 583
rect 416 549 428 583
rect 196 543 428 549
rect 1189 583 1415 589
rect 1189 549 1201 583
rect 1235 549 1369 583
rect 1403 549 1415 583
rect 1189 543 1415 549
rect 600 488 1373 494
rect 600 454 612 488
rect 646 454 1327 488
rect 1361 454 1373 488
rect 600 448 1373 454
rect 1461 423 1519 429
rect 1461 419 1473 423
rect 684 413 1277 419
rect 684 379 696 413
rect 730 379 932 413
rect 966 379 1231 413
rect 1265 379 1277 413
rect 684 373 1277 379
rect 1305 389 1473 419
rect 1507 419 1519 423
rect 1507 413 1813 419
rect 1507 389 1767 413
rect 1305 379 1767 389
rect 1801 379 1813 413
rect 1305 373 1813 379
rect 1305 345 1363 373
rect 328 338 574 344
rect 328 304 340 338
rect 374 304 528 338
rect 562 304 574 338
rect 328 298 574 304
rect 726 335 910 341
rect 726 301 738 335
rect 772 301 864 335
rect 898 301 910 335
rect 726 295 910 301
rect 1052 339 1363 345
rect 1052 305 1064 339
rect 1098 305 1317 339
rect 1351 305 1363 339
rect 1052 299 1363 305
rect 1399 339 1897 345
rect 1399 305 1411 339
rect 1445 305 1851 339
rect 1885 305 1897 339
rect 1399 299 1897 305
rect 23 261 1572 267
rect 23 255 1526 261
rect 23 227 1022 255
rect 23 221 822 227
rect 23 117 81 221
rect 810 193 822 221
rect 856 221 1022 227
rect 1056 227 1526 255
rect 1560 227 1572 261
rect 1056 221 1572 227
rect 856 193 868 221
rect 1010 215 1068 221
rect 810 187 868 193
rect 23 83 35 117
rect 69 83 81 117
rect 23 77 81 83
rect 1189 117 1519 123
rect 1189 83 1201 117
rect 1235 83 1473 117
rect 1507 83 1519 117
rect 1189 77 1519 83
rect 0 17 1920 49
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
rect 1889 -17 1920 17
rect 0 -49 1920 -17
<< labels >>
flabel locali s 522 475 534 487 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 234 401 246 413 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel locali s 234 253 246 265 0 FreeSans 200 0 0 0 D_N
port 3 nsew signal input
flabel locali s 330 327 342 339 0 FreeSans 200 0 0 0 RESET_B
port 4 nsew signal input
flabel metal1 s 0 -49 1920 49 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional
flabel pwell s 799 32 833 66 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 799 600 833 634 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 617 1920 715 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional
flabel locali s 1674 549 1686 561 0 FreeSans 200 0 0 0 X
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1920 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 332 1920 704
string MASKHINTS_NSDM 0 -38 1920 332
string MASKHINTS_PSDM 0 332 1920 704
string MASKHINTS_STDCELL 0 0 1920 666
<< end >>
