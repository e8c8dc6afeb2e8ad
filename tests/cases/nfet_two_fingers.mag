magic
tech sky130A
magscale 1 2
timestamp 1797906956
<< checkpaint >>
rect -1747 -1657 1747 1688
<< mvnmos >>
rect -429 -371 -29 309
rect 29 -371 429 309
<< mvndiff >>
rect -487 -371 -429 309
rect -29 -371 29 309
rect 429 -371 487 309
<< mvndiffc >>
rect 441 -359 475 297
rect -475 -359 -441 297
rect -17 -359 17 297
<< poly >>
rect -429 309 -29 397
rect 29 309 429 397
rect -429 -397 -29 -371
rect 29 -397 429 -371
<< polycont >>
rect 45 347 413 381
rect -413 347 -45 381
<< locali >>
rect -475 -375 -441 313
rect -17 -375 17 313
rect 441 -375 475 313
rect -429 347 -29 381
rect 29 347 429 381
<< properties >>
string gencell sky130_fd_pr__nfet_g5v0d10v5
string library sky130
string parameters w 3.4 l 2 m 1 nf 2 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0
<< end >>
