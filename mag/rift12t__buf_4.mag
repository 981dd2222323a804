magic
tech sky130A
magscale 1 2
timestamp 1797384199
<< checkpaint >>
rect -1260 2114 1904 2124
rect -1298 -852 1942 2114
rect -1260 -1308 1904 -852
<< nwell >>
rect -38 408 682 854
<< pwell >>
rect 0 0 644 408
<< nmos >>
rect 123 58 153 188
rect 238 58 268 188
rect 330 58 360 188
rect 422 58 452 188
rect 514 58 544 188
<< pmos >>
rect 123 558 153 758
rect 238 558 268 758
rect 330 558 360 758
rect 422 558 452 758
rect 514 558 544 758
<< ndiff >>
rect 40 174 123 188
rect 40 140 52 174
rect 86 140 123 174
rect 40 106 123 140
rect 40 72 52 106
rect 86 72 123 106
rect 40 58 123 72
rect 153 174 238 188
rect 153 140 167 174
rect 201 140 238 174
rect 153 106 238 140
rect 153 72 167 106
rect 201 72 238 106
rect 153 58 238 72
rect 268 174 330 188
rect 268 140 282 174
rect 316 140 330 174
rect 268 106 330 140
rect 268 72 282 106
rect 316 72 330 106
rect 268 58 330 72
rect 360 174 422 188
rect 360 140 374 174
rect 408 140 422 174
rect 360 106 422 140
rect 360 72 374 106
rect 408 72 422 106
rect 360 58 422 72
rect 452 174 514 188
rect 452 140 466 174
rect 500 140 514 174
rect 452 106 514 140
rect 452 72 466 106
rect 500 72 514 106
rect 452 58 514 72
rect 544 174 604 188
rect 544 140 558 174
rect 592 140 604 174
rect 544 106 604 140
rect 544 72 558 106
rect 592 72 604 106
rect 544 58 604 72
<< pdiff >>
rect 40 743 123 758
rect 40 709 52 743
rect 86 709 123 743
rect 40 675 123 709
rect 40 641 52 675
rect 86 641 123 675
rect 40 607 123 641
rect 40 573 52 607
rect 86 573 123 607
rect 40 558 123 573
rect 153 743 238 758
rect 153 709 167 743
rect 201 709 238 743
rect 153 675 238 709
rect 153 641 167 675
rect 201 641 238 675
rect 153 607 238 641
rect 153 573 167 607
rect 201 573 238 607
rect 153 558 238 573
rect 268 743 330 758
rect 268 709 282 743
rect 316 709 330 743
rect 268 675 330 709
rect 268 641 282 675
rect 316 641 330 675
rect 268 607 330 641
rect 268 573 282 607
rect 316 573 330 607
rect 268 558 330 573
rect 360 743 422 758
rect 360 709 374 743
rect 408 709 422 743
rect 360 675 422 709
rect 360 641 374 675
rect 408 641 422 675
rect 360 607 422 641
rect 360 573 374 607
rect 408 573 422 607
rect 360 558 422 573
rect 452 743 514 758
rect 452 709 466 743
rect 500 709 514 743
rect 452 675 514 709
rect 452 641 466 675
rect 500 641 514 675
rect 452 607 514 641
rect 452 573 466 607
rect 500 573 514 607
rect 452 558 514 573
rect 544 743 604 758
rect 544 709 558 743
rect 592 709 604 743
rect 544 675 604 709
rect 544 641 558 675
rect 592 641 604 675
rect 544 607 604 641
rect 544 573 558 607
rect 592 573 604 607
rect 544 558 604 573
<< ndiffc >>
rect 52 140 86 174
rect 52 72 86 106
rect 167 140 201 174
rect 167 72 201 106
rect 282 140 316 174
rect 282 72 316 106
rect 374 140 408 174
rect 374 72 408 106
rect 466 140 500 174
rect 466 72 500 106
rect 558 140 592 174
rect 558 72 592 106
<< pdiffc >>
rect 52 709 86 743
rect 52 641 86 675
rect 52 573 86 607
rect 167 709 201 743
rect 167 641 201 675
rect 167 573 201 607
rect 282 709 316 743
rect 282 641 316 675
rect 282 573 316 607
rect 374 709 408 743
rect 374 641 408 675
rect 374 573 408 607
rect 466 709 500 743
rect 466 641 500 675
rect 466 573 500 607
rect 558 709 592 743
rect 558 641 592 675
rect 558 573 592 607
<< poly >>
rect 123 758 153 784
rect 238 758 268 784
rect 330 758 360 784
rect 422 758 452 784
rect 514 758 544 784
rect 123 339 153 558
rect 238 475 268 558
rect 330 475 360 558
rect 422 475 452 558
rect 514 475 544 558
rect 203 459 544 475
rect 203 425 213 459
rect 247 425 544 459
rect 203 409 544 425
rect 111 323 165 339
rect 111 289 121 323
rect 155 289 165 323
rect 111 273 165 289
rect 123 188 153 273
rect 238 188 268 409
rect 330 188 360 409
rect 422 188 452 409
rect 514 188 544 409
rect 123 32 153 58
rect 238 32 268 58
rect 330 32 360 58
rect 422 32 452 58
rect 514 32 544 58
<< polycont >>
rect 213 425 247 459
rect 121 289 155 323
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 644 833
rect 52 743 86 759
rect 52 675 86 709
rect 52 607 86 641
rect 52 557 86 573
rect 167 743 201 799
rect 167 675 201 709
rect 167 607 201 641
rect 167 557 201 573
rect 282 743 316 759
rect 282 675 316 709
rect 282 607 316 641
rect 213 459 247 475
rect 52 425 213 459
rect 52 174 86 425
rect 213 409 247 425
rect 121 323 155 339
rect 121 273 155 289
rect 282 323 316 573
rect 374 743 408 799
rect 374 675 408 709
rect 374 607 408 641
rect 374 557 408 573
rect 466 743 500 759
rect 466 675 500 709
rect 466 607 500 641
rect 466 323 500 573
rect 558 743 592 799
rect 558 675 592 709
rect 558 607 592 641
rect 558 557 592 573
rect 282 289 500 323
rect 52 106 86 140
rect 52 56 86 72
rect 167 174 201 190
rect 167 106 201 140
rect 167 17 201 72
rect 282 174 316 289
rect 282 106 316 140
rect 282 56 316 72
rect 374 174 408 190
rect 374 106 408 140
rect 374 17 408 72
rect 466 174 500 289
rect 466 106 500 140
rect 466 56 500 72
rect 558 174 592 190
rect 558 106 592 140
rect 558 17 592 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
rect 581 799 615 833
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 833 644 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 644 833
rect 0 768 644 799
rect 0 17 644 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -48 644 -17
<< labels >>
flabel locali 121 273 155 339 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 0 -48 644 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 0 0 644 408 0 FreeSans 160 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 0 408 644 816 0 FreeSans 160 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 0 768 644 864 0 FreeSans 160 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 282 106 316 675 0 FreeSans 160 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 644 816
string LEFclass CORE
string LEFsite rift12t_site
string LEFsymmetry X Y
string MASKHINTS_NPC 193 405 267 479 101 269 175 343
string MASKHINTS_NSDM 0 0 644 408
string MASKHINTS_PSDM 0 408 644 816
string MASKHINTS_STDCELL 0 0 644 816
<< end >>
