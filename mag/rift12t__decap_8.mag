magic
tech sky130A
magscale 1 2
timestamp 1797384199
<< checkpaint >>
rect -1260 2114 1996 2124
rect -1298 -852 2034 2114
rect -1260 -1308 1996 -852
<< nwell >>
rect -38 408 774 854
<< pwell >>
rect 0 0 736 408
<< nmos >>
rect 97 58 639 188
<< pmos >>
rect 97 558 639 758
<< ndiff >>
rect 40 174 97 188
rect 40 140 52 174
rect 86 140 97 174
rect 40 106 97 140
rect 40 72 52 106
rect 86 72 97 106
rect 40 58 97 72
rect 639 174 696 188
rect 639 140 650 174
rect 684 140 696 174
rect 639 106 696 140
rect 639 72 650 106
rect 684 72 696 106
rect 639 58 696 72
<< pdiff >>
rect 40 743 97 758
rect 40 709 52 743
rect 86 709 97 743
rect 40 675 97 709
rect 40 641 52 675
rect 86 641 97 675
rect 40 607 97 641
rect 40 573 52 607
rect 86 573 97 607
rect 40 558 97 573
rect 639 743 696 758
rect 639 709 650 743
rect 684 709 696 743
rect 639 675 696 709
rect 639 641 650 675
rect 684 641 696 675
rect 639 607 696 641
rect 639 573 650 607
rect 684 573 696 607
rect 639 558 696 573
<< ndiffc >>
rect 52 140 86 174
rect 52 72 86 106
rect 650 140 684 174
rect 650 72 684 106
<< pdiffc >>
rect 52 709 86 743
rect 52 641 86 675
rect 52 573 86 607
rect 650 709 684 743
rect 650 641 684 675
rect 650 573 684 607
<< poly >>
rect 97 758 639 784
rect 97 459 639 558
rect 97 425 395 459
rect 429 425 639 459
rect 97 409 639 425
rect 97 323 639 339
rect 97 289 307 323
rect 341 289 639 323
rect 97 188 639 289
rect 97 32 639 58
<< polycont >>
rect 395 425 429 459
rect 307 289 341 323
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 736 833
rect 52 743 86 799
rect 52 675 86 709
rect 52 607 86 641
rect 52 557 86 573
rect 307 323 341 799
rect 650 743 684 799
rect 650 675 684 709
rect 650 607 684 641
rect 650 557 684 573
rect 307 273 341 289
rect 395 459 429 475
rect 52 174 86 190
rect 52 106 86 140
rect 52 17 86 72
rect 395 17 429 425
rect 650 174 684 190
rect 650 106 684 140
rect 650 17 684 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 397 799 431 833
rect 489 799 523 833
rect 581 799 615 833
rect 673 799 707 833
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
<< metal1 >>
rect 0 833 736 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 397 833
rect 431 799 489 833
rect 523 799 581 833
rect 615 799 673 833
rect 707 799 736 833
rect 0 768 736 799
rect 0 17 736 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 -48 736 -17
<< labels >>
flabel metal1 0 -48 736 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel pwell 0 0 736 408 0 FreeSans 160 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell 0 408 736 816 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 0 768 736 864 0 FreeSans 160 0 0 0 VPWR
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 736 816
string LEFclass CORE SPACER
string LEFsite rift12t_site
string LEFsymmetry X Y
string MASKHINTS_NPC 375 405 449 479 287 269 361 343
string MASKHINTS_NSDM 0 0 736 408
string MASKHINTS_PSDM 0 408 736 816
string MASKHINTS_STDCELL 0 0 736 816
<< end >>
