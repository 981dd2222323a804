magic
tech sky130A
magscale 1 2
timestamp 1797384199
<< checkpaint >>
rect -1260 2114 1628 2124
rect -1298 -852 1666 2114
rect -1260 -1308 1628 -852
<< nwell >>
rect -38 408 406 854
<< pwell >>
rect 0 0 368 408
<< nmos >>
rect 123 58 153 188
rect 238 58 268 188
<< pmos >>
rect 123 558 153 758
rect 238 558 268 758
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
rect 268 174 328 188
rect 268 140 282 174
rect 316 140 328 174
rect 268 106 328 140
rect 268 72 282 106
rect 316 72 328 106
rect 268 58 328 72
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
rect 268 743 328 758
rect 268 709 282 743
rect 316 709 328 743
rect 268 675 328 709
rect 268 641 282 675
rect 316 641 328 675
rect 268 607 328 641
rect 268 573 282 607
rect 316 573 328 607
rect 268 558 328 573
<< ndiffc >>
rect 52 140 86 174
rect 52 72 86 106
rect 167 140 201 174
rect 167 72 201 106
rect 282 140 316 174
rect 282 72 316 106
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
<< poly >>
rect 123 758 153 784
rect 238 758 268 784
rect 123 339 153 558
rect 238 475 268 558
rect 203 459 268 475
rect 203 425 213 459
rect 247 425 268 459
rect 203 409 268 425
rect 111 323 165 339
rect 111 289 121 323
rect 155 289 165 323
rect 111 273 165 289
rect 123 188 153 273
rect 238 188 268 409
rect 123 32 153 58
rect 238 32 268 58
<< polycont >>
rect 213 425 247 459
rect 121 289 155 323
<< locali >>
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 368 833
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
rect 52 106 86 140
rect 52 56 86 72
rect 167 174 201 190
rect 167 106 201 140
rect 167 17 201 72
rect 282 174 316 573
rect 282 106 316 140
rect 282 56 316 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 305 799 339 833
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
<< metal1 >>
rect 0 833 368 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 305 833
rect 339 799 368 833
rect 0 768 368 799
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
flabel locali 121 273 155 339 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 0 -48 368 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 0 0 368 408 0 FreeSans 160 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 0 408 368 816 0 FreeSans 160 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 0 768 368 864 0 FreeSans 160 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 282 106 316 675 0 FreeSans 160 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 368 816
string LEFclass CORE
string LEFsite rift12t_site
string LEFsymmetry X Y
string MASKHINTS_NPC 193 405 267 479 101 269 175 343
string MASKHINTS_NSDM 0 0 368 408
string MASKHINTS_PSDM 0 408 368 816
string MASKHINTS_STDCELL 0 0 368 816
<< end >>
